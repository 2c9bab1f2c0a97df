* Control phases of the Lewskim cell from timing.spice: a stand-in for the sequencer.
* Each `subframe` instance draws the windows of one sub-frame (one detector, one range)
* as currents into shared summing nodes, and `phase_drivers` clips each sum to a logic
* level, so back-to-back windows of one line join without a glitch. A `frame` is four
* sub-frames, detectors 0 to 3:
*   Xa s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0=1u hi=0
* sk=0 integ=0 calm=1 is a background sub-frame: the skimmer idles under PRESET, nothing
* is integrated, and the calibration source takes the detector's current over the last
* tcalm of the skim window (CALM). sk=0 alone integrates the detector's whole current.

.subckt subframe s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre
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

* select over the whole sub-frame, less the non-overlap
Isel0 0 s0 PWL(0 0 {t0} 0 {t0+tr} {(det==0)*vdd} {tend-tnov-tr} {(det==0)*vdd} {tend-tnov} 0)
Isel1 0 s1 PWL(0 0 {t0} 0 {t0+tr} {(det==1)*vdd} {tend-tnov-tr} {(det==1)*vdd} {tend-tnov} 0)
Isel2 0 s2 PWL(0 0 {t0} 0 {t0+tr} {(det==2)*vdd} {tend-tnov-tr} {(det==2)*vdd} {tend-tnov} 0)
Isel3 0 s3 PWL(0 0 {t0} 0 {t0+tr} {(det==3)*vdd} {tend-tnov-tr} {(det==3)*vdd} {tend-tnov} 0)

* memorize: CAL until SKIM has closed, PHI1 to the end of memorize, PHI2 to the end of fine
Ical 0 scal PWL(0 0 {t0} 0 {t0+tr} {sk*vdd} {td} {sk*vdd} {td+tr} 0)
Iphi1 0 sphi1 PWL(0 0 {t0} 0 {t0+tr} {sk*vdd} {ta} {sk*vdd} {ta+tr} 0)
Iphi2 0 sphi2 PWL(0 0 {t0} 0 {t0+tr} {sk*vdd} {tb} {sk*vdd} {tb+tr} 0)

* skim from the end of hold until just after the drain is steered back to VDUMP, so that
* X_k's step when the skimmer lets go is settled in the OTA's loop before the select falls
Iskim 0 sskim PWL(0 0 {tc} 0 {tc+tr} {sk*vdd} {tg+tskoff} {sk*vdd} {tg+tskoff+tr} 0)

* preset while the skimmer idles; it ends with the select, before the next memorize
Ipre 0 spre PWL(0 0 {t0-tnov} 0 {t0-tnov+tr} {(1-sk)*vdd} {tend-tnov-tr} {(1-sk)*vdd} {tend-tnov} 0)

* RST open (rstb) from the end of skim to just after the fall of SH
Irstb 0 srstb PWL(0 0 {te} 0 {te+tr} {vdd} {th2+tsrst} {vdd} {th2+tsrst+tr} 0)

* drain steered to INT for the integration window
Isteer 0 ssteer PWL(0 0 {tf2} 0 {tf2+tr} {integ*vdd} {tg} {integ*vdd} {tg+tr} 0)

* SH tracks from skim to tsamp after the drain is steered back
Ish 0 ssh PWL(0 0 {tc} 0 {tc+tr} {vdd} {th2} {vdd} {th2+tr} 0)

* RANGE changes only in a reset gap
Irng 0 srng PWL(0 0 {t0} 0 {t0+tr} {hi*vdd} {tend} {hi*vdd} {tend+tr} 0)

* background sub-frame: the calibration source samples at the end of skim
Icalm 0 scalm PWL(0 0 {te-tcalm} 0 {te-tcalm+tr} {calm*vdd} {te-tr} {calm*vdd} {te} 0)
.ends subframe

* a frame: detectors 0 to 3 in turn, each a sub-frame as above
.subckt frame s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre
+ params: t0=1u hi=0 sk=1 integ=1 calm=0
.param ts = {hi ? tsub_hi : tsub_lo}
X0 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t0} hi={hi} det=0 sk={sk} integ={integ} calm={calm}
X1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t0+ts} hi={hi} det=1 sk={sk} integ={integ} calm={calm}
X2 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t0+2*ts} hi={hi} det=2 sk={sk} integ={integ} calm={calm}
X3 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t0+3*ts} hi={hi} det=3 sk={sk} integ={integ} calm={calm}
.ends frame

.subckt phase_drivers s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre
+ lSEL0 lSEL1 lSEL2 lSEL3 lCAL lPHI1 lPHI2 lSKIM lRST lSTEER lSH lRANGE lCALM lPRESET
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
R13 spre 0 1
B0 lSEL0 0 V = min(vdd, v(s0))
B1 lSEL1 0 V = min(vdd, v(s1))
B2 lSEL2 0 V = min(vdd, v(s2))
B3 lSEL3 0 V = min(vdd, v(s3))
B4 lCAL 0 V = min(vdd, v(scal))
B5 lPHI1 0 V = min(vdd, v(sphi1))
B6 lPHI2 0 V = min(vdd, v(sphi2))
B7 lSKIM 0 V = min(vdd, v(sskim))
B8 lRST 0 V = vdd - min(vdd, v(srstb))
B9 lSTEER 0 V = min(vdd, v(ssteer))
B10 lSH 0 V = min(vdd, v(ssh))
B11 lRANGE 0 V = min(vdd, v(srng))
B12 lCALM 0 V = min(vdd, v(scalm))
B13 lPRESET 0 V = min(vdd, v(spre))
.ends phase_drivers

* the one instance every phased deck uses; the row select stays on
Xph s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre
+ lSEL0 lSEL1 lSEL2 lSEL3 lCAL lPHI1 lPHI2 lSKIM lRST lSTEER lSH lRANGE lCALM lPRESET phase_drivers
VlRSEL lRSEL 0 {vdd}
