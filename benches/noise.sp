Lewskim noise bench: output noise estimate, low range, 100 nA background
* An ESTIMATE from .noise (specification): the detector's own noise is excluded (its
* shunt has noisy=0); kT/C of the memory, integration and hold capacitors is included.
* Three islands of the cell, each at the DC state of its phase:
*   A  input path in integration: bias, OTA, SBDI with detector 0 selected and steered,
*      its drain on a 0 V source at INT's mid level; the noise current into INT, weighted
*      by the integrator's window |sin(pi f T)/(pi f)|^2 / Cint^2 from the frame rate up.
*   B  follower with its column load (1 uA, 2 pF), HOLD on a DC source: its output noise.
*   C  skimmer in memorize (CAL, PHI1, PHI2 on, ICAL = 1 uA): the noise on MEMG, which
*      PHI2 samples onto the memory; times the memory's gm (from a +-1 % step of ICAL)
*      and T/Cint it is the memorized term. The memory's channel noise while it skims,
*      4kT (2/3) gm through the same window, is the memory-channel term.
* kT/C terms: reset on Cint (no double sampling), hold on Ch times the follower's gain
* (measured in the same AC run).
*   D  INT's capacitance (low range) and HOLD's, by AC in the same run: Cint weights A.
* Prints: out_noise_mv; and each term: input_path_mv, follower_mv, memorized_mv,
* memory_channel_mv, reset_ktc_mv, hold_ktc_mv.
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/common.spice
.param dnoise = 0
.param ibg_n = 100n step_n = 5n
.param vint_n = 0.9 vhold_n = 0.9
Vdd VDD 0 {vdd}
Iref 0 IBIAS {iref}
Xbias IBIAS VBP VCP VCN VCS VDD 0 bias
Btemp ptemp 0 V = temper
* ---- A: input path (detector 0 at 100 nA plus the smallest step, the others at 100 nA) ----
Vrst VRST 0 {vrst}
Vgpark VGPARK 0 {vgp_lo}
Vsel0 SEL0 0 {vdd}
Vsel1 SEL1 0 0
Vsel2 SEL2 0 0
Vsel3 SEL3 0 0
Vsteer STEER 0 {vdd}
Vph0 ph0 0 DC {(ibg_n+step_n)*1e6} AC 1
Vph1 ph1 0 {ibg_n*1e6}
Vph2 ph2 0 {ibg_n*1e6}
Vph3 ph3 0 {ibg_n*1e6}
Xota DSENSE INN OTAO VBP VCP VCN VDD 0 ota
Xsbdi D0 D1 D2 D3 INN OTAO INTA SKB VGPARK VRST SEL0 SEL1 SEL2 SEL3 STEER VDD 0 sbdi
Rskb SKB 0 1e12 noisy=0
Vint INTA 0 {vint_n}
Hin nina 0 Vint 1
* ---- B: follower ----
Vhold HOLDB 0 DC {vhold_n} AC 1
Vrsel RSELB 0 {vdd}
Xsf HOLDB OUTB RSELB VDD 0 follower
Icol OUTB 0 {icol}
Ccol OUTB 0 {ccol}
* ---- C: skimmer in memorize ----
Vddsk VDDSK 0 {vdd}
Vcal CALC 0 {vdd}
Vphi1 PHI1C 0 {vdd}
Vphi2 PHI2C 0 {vdd}
Vskim SKIMC 0 0
Vrng RNGC 0 0
Ical 0 ICALC DC {10*ibg_n} AC 1
Xskim ICALC SKOC SKBC CALC PHI1C PHI2C SKIMC RNGC VCS VDDSK VDD 0 skimmer
Vskb SKBC 0 {vref}
* ---- D: capacitances, by AC: INT (low range, RST open, SH tracking, sbdi drains on VDUMP)
* and HOLD (SH open); a 1e12 ohm leg gives each floating node its DC level
Vdd_d D0D 0 {vref}
Votao_d OTAOD 0 0.8
Vsel_d SELD 0 0
Vrng_d RNGD 0 0
Vrst_d RSTD 0 0
Vsh_on SHON 0 {vdd}
Vsh_off SHOFF 0 0
Vlev_d LEVD 0 0.9
Xsbdi_d D0D D0D D0D D0D INND OTAOD INTD SKBD LEVD LEVD SELD SELD SELD SELD SELD VDD 0 sbdi
Xint_d INTD RNGD RSTD LEVD VDD 0 integrator
Xsh_d INTD HOLDD SHON VDD 0 sample_hold
Xsf_d HOLDD OUTD RSELB VDD 0 follower
Rint_d INTD LEVD 1e12 noisy=0
Rskb_d SKBD 0 1e12 noisy=0
Iint_d 0 INTD DC 0 AC 1
Xsh_e LEVD HOLDE SHOFF VDD 0 sample_hold
Xsf_e HOLDE OUTE RSELB VDD 0 follower
Rhold_e HOLDE LEVD 1e12 noisy=0
Ihold_e 0 HOLDE DC 0 AC 1
Icol_d OUTD 0 {icol}
Icol_e OUTE 0 {icol}
Vp_i p_i 0 {10*ibg_n}

.control
op
set tc = $&v(ptemp)
* integration window and frame time from benches/lib/timing.spice (low range: 4 sub-frames)
set tw = $&v(p_tint)
let tfr = 4*v(p_tsub_lo)
set ff = $&tfr
set ic = $&v(p_i)
set g1 = $&v(xskim.memg)
let vsgm = v(vdd) - v(xskim.memg)
echo "memory_vsg_v = $&vsgm"
* INT's and HOLD's capacitance from their impedance at 10 kHz (1 A of AC drive)
ac lin 1 10k 10k
let cint = 1/(2*pi*10k*abs(v(intd)))
let chold = 1/(2*pi*10k*abs(v(holde)))
* the follower's gain, OUT over HOLD (island B's HOLD source carries AC 1)
let gsf = abs(v(outb))
set ci = $&cint
set chd = $&chold
set gsfs = $&gsf
* memory gm from a 1 % step of ICAL (the memory carries ICAL/10)
let ic1 = 1.01*$ic
alter ical dc = $&ic1
op
set g2 = $&v(xskim.memg)
alter ical dc = $ic
let kt = 1.380649e-23*($tc + 273.15)
let gm = abs(0.01*$ic/10/($g2 - $g1))
set kts = $&kt
set gms = $&gm
* A: noise current into INT (1 V of nina = 1 A), weighted by the window from the frame rate up
noise v(nina) Vph0 dec 20 10 100meg
* the noise command leaves its integrated plot current; its spectra are the plot before
setplot previous
let f = frequency
let s = onoise_spectrum*onoise_spectrum
let w = (sin(pi*f*$tw)/(pi*f))^2/($ci*$ci)
let wf = w*(f gt 1/$ff)
let va = integ(s*wf)
let na = sqrt(va[length(va)-1])
set nas = $&na
* memory channel noise while skimming, white, 4kT (2/3) gm, through the same window
let sm = 4*$kts*(2/3)*$gms
let vm = integ(sm*wf)
let nmc = sqrt(vm[length(vm)-1])
set nmcs = $&nmc
* B: follower output noise with its column load
noise v(outb) Vhold dec 20 10 1g
set nbs = $&onoise_total
* C: memorize-phase noise on MEMG, sampled onto the memory when PHI2 opens
noise v(xskim.memg) Ical dec 20 1 1g
set vgs_n = $&onoise_total
let nmem = $gms*$vgs_n*$tw/$ci
* kT/C terms: reset on Cint; hold on Ch, through the follower's measured gain
let nrst = sqrt($kts/$ci)
let nhold = $gsfs*sqrt($kts/$chd)
let tot = sqrt($nas^2 + $nbs^2 + nmem^2 + $nmcs^2 + nrst^2 + nhold^2)
let x1 = 1e3*tot
let x2 = 1e3*$nas
let x3 = 1e3*$nbs
let x4 = 1e3*nmem
let x5 = 1e3*$nmcs
let x6 = 1e3*nrst
let x7 = 1e3*nhold
let g = 1e6*$gms
echo "out_noise_mv = $&x1"
echo "input_path_mv = $&x2"
echo "follower_mv = $&x3"
echo "memorized_mv = $&x4"
echo "memory_channel_mv = $&x5"
echo "reset_ktc_mv = $&x6"
echo "hold_ktc_mv = $&x7"
echo "memory_gm_us = $&g"
let cpf = 1e12*$ci
let hpf = 1e12*$chd
echo "cint_pf = $&cpf"
echo "chold_pf = $&hpf"
echo "follower_gain = $gsfs"
echo "temp_c = $tc"
.endc
.end
