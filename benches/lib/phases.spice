* Control phases for the Lewskim cell, built from benches/lib/timing.spice.
* Stand-in for the phase sequencer (a later issue) in the transistor benches.
*
* Each `subframe` instance draws the windows of one sub-frame (one detector, one range)
* as currents into summing nodes; `phase_drivers` turns each sum into a clean 0/vdd logic
* level (sum clipped to vdd, so back-to-back windows of the same line join without a glitch).
* A deck lists its sub-frames in time order, each on the same summing nodes:
*   Xsf1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0=1u hi=0 det=0
* Defaults: a skimming sub-frame; the calibration DAC (cell_env.spice) drives ICAL = 10 Ibg
*        of the selected detector while CAL is closed.
* sk=0 integ=0 calm=1: a background sub-frame: the skimmer idles (no CAL, PHI1, PHI2, SKIM)
*        and nothing is integrated (no STEER); the calibration DAC samples the selected
*        detector's current over the last tcalm of its skim window (CALM), as the system's
*        calibration would.
* sk=0: skimmer off, the detector's whole current integrated (injection bench).

.subckt subframe s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm
+ params: t0=1u hi=0 det=0 sk=1 integ=1 calm=0
.param tm = {hi ? tmem_hi : tmem_lo}
.param tf = {hi ? tfine_hi : tfine_lo}
.param th = {hi ? thold_hi : thold_lo}
.param ts = {hi ? tskim_hi : tskim_lo}
.param ta = {t0 + tm}
.param tb = {ta + tf}
.param tc = {tb + th}
.param td = {tc + tmbb}
.param te = {tc + ts}
.param tf2 = {te + trso}
.param tg = {tf2 + tint}
.param th2 = {tg + tsamp}
.param tend = {th2 + tres}
* select: the whole sub-frame, less the non-overlap
Isel0 0 s0 PWL(0 0 {t0} 0 {t0+tr} {(det==0)*vdd} {tend-tnov-tr} {(det==0)*vdd} {tend-tnov} 0)
Isel1 0 s1 PWL(0 0 {t0} 0 {t0+tr} {(det==1)*vdd} {tend-tnov-tr} {(det==1)*vdd} {tend-tnov} 0)
Isel2 0 s2 PWL(0 0 {t0} 0 {t0+tr} {(det==2)*vdd} {tend-tnov-tr} {(det==2)*vdd} {tend-tnov} 0)
Isel3 0 s3 PWL(0 0 {t0} 0 {t0+tr} {(det==3)*vdd} {tend-tnov-tr} {(det==3)*vdd} {tend-tnov} 0)
* memorize: CAL until SKIM has closed; PHI1 to the end of memorize; PHI2 to the end of fine
Ical 0 scal PWL(0 0 {t0} 0 {t0+tr} {sk*vdd} {td} {sk*vdd} {td+tr} 0)
Iphi1 0 sphi1 PWL(0 0 {t0} 0 {t0+tr} {sk*vdd} {ta} {sk*vdd} {ta+tr} 0)
Iphi2 0 sphi2 PWL(0 0 {t0} 0 {t0+tr} {sk*vdd} {tb} {sk*vdd} {tb+tr} 0)
* skim from the end of hold until just after RST closes again
Iskim 0 sskim PWL(0 0 {tc} 0 {tc+tr} {sk*vdd} {th2+tskoff} {sk*vdd} {th2+tskoff+tr} 0)
* RST is open (rstb) from the end of skim to the fall of SH
Irstb 0 srstb PWL(0 0 {te} 0 {te+tr} {vdd} {th2} {vdd} {th2+tr} 0)
* integration window: the drain steered to INT (none in a background sub-frame)
Isteer 0 ssteer PWL(0 0 {tf2} 0 {tf2+tr} {integ*vdd} {tg} {integ*vdd} {tg+tr} 0)
* SH tracks from skim to 2 us after the drain is steered back
Ish 0 ssh PWL(0 0 {tc} 0 {tc+tr} {vdd} {th2} {vdd} {th2+tr} 0)
* range over the whole sub-frame (RANGE changes only in a reset gap)
Irng 0 srng PWL(0 0 {t0} 0 {t0+tr} {hi*vdd} {tend} {hi*vdd} {tend+tr} 0)
* background sub-frame: the calibration DAC samples the detector's current at the end of skim
Icalm 0 scalm PWL(0 0 {te-tcalm} 0 {te-tcalm+tr} {calm*vdd} {te-tr} {calm*vdd} {te} 0)
.ends subframe

.subckt phase_drivers s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm
+ SEL0 SEL1 SEL2 SEL3 CAL PHI1 PHI2 SKIM RST STEER SH RANGE CALM
* 1 ohm sums: a window's current of vdd amperes is vdd volts
R0 s0 0 1
R1 s1 0 1
R2 s2 0 1
R3 s3 0 1
R4 scal 0 1
R5 sphi1 0 1
R6 sphi2 0 1
R7 sskim 0 1
R8 srstb 0 1
R9 ssteer 0 1
R10 ssh 0 1
R11 srng 0 1
R12 scalm 0 1
B0 SEL0 0 V = min(vdd, v(s0))
B1 SEL1 0 V = min(vdd, v(s1))
B2 SEL2 0 V = min(vdd, v(s2))
B3 SEL3 0 V = min(vdd, v(s3))
B4 CAL 0 V = min(vdd, v(scal))
B5 PHI1 0 V = min(vdd, v(sphi1))
B6 PHI2 0 V = min(vdd, v(sphi2))
B7 SKIM 0 V = min(vdd, v(sskim))
B8 RST 0 V = vdd - min(vdd, v(srstb))
B9 STEER 0 V = min(vdd, v(ssteer))
B10 SH 0 V = min(vdd, v(ssh))
B11 RANGE 0 V = min(vdd, v(srng))
B12 CALM 0 V = min(vdd, v(scalm))
.ends phase_drivers
