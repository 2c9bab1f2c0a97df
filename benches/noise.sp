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
* kT/C terms: reset on Cint (no double sampling), hold on Ch times the follower's gain.
* Prints: out_noise_mv; and each term: input_path_mv, follower_mv, memorized_mv,
* memory_channel_mv, reset_ktc_mv, hold_ktc_mv.
.include $ROOT/benches/lib/detector.spice
.param dnoise = 0
.param tint_n = 12u cint_n = 0.88p ch_n = 0.2p tframe_n = 500.8u
.param vint_n = 0.9 vhold_n = 0.9 ical_n = 1u
Vdd VDD 0 {vdd}
Iref 0 IBIAS 1u
Xbias IBIAS VBP VCP VCN VCS VDD 0 bias
Btemp ptemp 0 V = temper
* ---- A: input path ----
Vrst VRST 0 1.2
Vgpark VGPARK 0 0.75
Vref vrefn 0 0.35
Rcom vrefn DETCOM 1k
Esense DSENSE 0 DETCOM 0 1
Vsel0 SEL0 0 {vdd}
Vsel1 SEL1 0 0
Vsel2 SEL2 0 0
Vsel3 SEL3 0 0
Vsteer STEER 0 {vdd}
Vph0 ph0 0 0.105
Vph1 ph1 0 0.1
Vph2 ph2 0 0.1
Vph3 ph3 0 0.1
Xdet0 D0 DETCOM ph0 detector
Xdet1 D1 DETCOM ph1 detector
Xdet2 D2 DETCOM ph2 detector
Xdet3 D3 DETCOM ph3 detector
Xota DSENSE INN OTAO VBP VCP VCN VDD 0 ota
Xsbdi D0 D1 D2 D3 INN OTAO INTA SKB VGPARK VRST SEL0 SEL1 SEL2 SEL3 STEER VDD 0 sbdi
Rskb SKB 0 1e12 noisy=0
Vint INTA 0 {vint_n}
Hin nina 0 Vint 1
* ---- B: follower ----
Vhold HOLDB 0 {vhold_n}
Vrsel RSELB 0 {vdd}
Xsf HOLDB OUTB RSELB VDD 0 follower
Icol OUTB 0 1u
Ccol OUTB 0 2p
* ---- C: skimmer in memorize ----
Vddsk VDDSK 0 {vdd}
Vcal CALC 0 {vdd}
Vphi1 PHI1C 0 {vdd}
Vphi2 PHI2C 0 {vdd}
Vskim SKIMC 0 0
Vrng RNGC 0 0
Ical 0 ICALC {ical_n}
Xskim ICALC SKOC SKBC CALC PHI1C PHI2C SKIMC RNGC VCS VDDSK VDD 0 skimmer
Vskb SKBC 0 0.35
Vp_t p_t 0 {tint_n}
Vp_c p_c 0 {cint_n}
Vp_h p_h 0 {ch_n}
Vp_f p_f 0 {tframe_n}
Vp_i p_i 0 {ical_n}

.control
op
let tc = v(ptemp)
let kt = 1.380649e-23*(tc + 273.15)
let tw = v(p_t)
let ci = v(p_c)
let chd = v(p_h)
let ff = 1/v(p_f)
let ic = v(p_i)
let gmem_v = v(xskim.memg)
let vsgm = v(vdd) - v(xskim.memg)
* memory gm from a 1 % step of ICAL (the memory carries ICAL/10)
alter ical dc = 1.01e-6
op
let gmem_v2 = v(xskim.memg)
let gm = abs(0.01*ic/10/(gmem_v2 - gmem_v))
alter ical dc = 1e-6
* A: noise current into INT, weighted by the window
noise v(nina) Vph0 dec 20 10 100meg
setplot noise1
let f = frequency
let s = onoise_spectrum*onoise_spectrum
let w = (sin(pi*f*tw)/(pi*f))^2/(ci*ci)
let wf = w*(f > ff)
let va = integ(s*wf)
let na = sqrt(va[length(va)-1])
* memory channel noise while skimming, white, through the same window
let sm = 4*kt*(2/3)*gm
let vm = integ(sm*wf)
let nmc = sqrt(vm[length(vm)-1])
* B: follower
noise v(outb) Vhold dec 20 10 1g
setplot noise2
let nb = onoise_total
* C: memorize-phase noise on MEMG
noise v(xskim.memg) Ical dec 20 1 1g
setplot
let vg = onoise_total
let nmem = gm*vg*tw/ci
* kT/C terms; follower gain ~ 1 is taken at 0.85 as a round bound of its body-tied source
let nrst = sqrt(kt/ci)
let nhold = 0.85*sqrt(kt/chd)
let tot = sqrt(na^2 + nb^2 + nmem^2 + nmc^2 + nrst^2 + nhold^2)
let mv = 1e3
let x1 = mv*tot
let x2 = mv*na
let x3 = mv*nb
let x4 = mv*nmem
let x5 = mv*nmc
let x6 = mv*nrst
let x7 = mv*nhold
let g1 = 1e6*gm
echo "out_noise_mv = $&x1"
echo "input_path_mv = $&x2"
echo "follower_mv = $&x3"
echo "memorized_mv = $&x4"
echo "memory_channel_mv = $&x5"
echo "reset_ktc_mv = $&x6"
echo "hold_ktc_mv = $&x7"
echo "memory_gm_us = $&g1"
echo "memory_vsg_v = $&vsgm"
.endc
.end
