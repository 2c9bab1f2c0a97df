Lewskim: cases from the second review of the plan
==================================================

The second review read the plan and the specification; nothing was simulated. Each case
that held for the plan is entered here, briefly, with what was run to test it. The
project's review table (``doc/review.md``) carries its row.

Case 1: the low range's floating capacitor plate
------------------------------------------------

**The case.** In the low range the 7.92 pF capacitor hangs from INT by its top plate and its
bottom plate floats, because the NMOS that grounds it is off. If the plate was left at VSS
by a high-range reset, it follows INT down during a low-range integration. A full signal
takes INT down 0.545 V, so the plate goes about 0.5 V below VSS. The "off" switch then
conducts, the 7.92 pF loads INT again, and the reading falls short. What the plate picks up
moves it back up, so later readings come out right. The output therefore depends on the
range history.

**Did it hold?** Yes. The integrator, INT and sample-and-hold block bench
(``benches/blocks/int_chain.sp``, tt) was run on a copy without a fix. A low-range
full-signal integration right after a high-range reset gave 0.353 V at INT; the same
integration after a low-range reset gave 0.374 V, a difference of -20.6 mV, and the plate
reached -0.37 V.

**Fix.** While RST is on in the low range, a small lvt PMOS (MPC in
``cells/integrator.spice``) precharges the floating plate to VRST, not to VSS. The plate
then falls with INT from VRST and stays at least 0.669 V above VSS. The two starts agree
within 0.074 mV at every corner (int_chain). RANGE has to change at least 8 us before RST
opens, so that the precharge can settle.

**Kept as.** The project row ``range_history`` in ``signoff/lewskim.toml``, on the
history bench (``benches/history.sp``). The skimmer is off, and detector 0 carries 40 nA.
The bench runs a steady low-range integration, then a high-range sub-frame, then a
low-range integration. Its figure is the second swing less the first. With the fix it is
0 mV at tt (the precharge restores the same state), and the plate stays at or above
0.672 V. The planted fault ``no_plate_precharge`` removes the precharge, which gives
-168.8 mV (history bench, tt, 2026-12-21). The inl bench also puts detector 0's top step
right after a high-range sub-frame: 0.098 mV with the fix, 98.2 mV and a full signal of
0.366 V without it.
