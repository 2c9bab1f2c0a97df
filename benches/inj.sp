Lewskim inj bench: injection efficiency at the lowest background of each range
* Each range: a background frame, then a skimming frame with every detector at the range's
* lowest background (50 nA, 0.5 uA). Detectors 1 and 3 carry a small signal and detector 2
* between them a large one (5 and 20 nA, 50 and 200 nA). The four backgrounds are equal, so
* the skim error drifts only slowly from one sub-frame to the next, and the mean of the two
* small-signal falls around the large one takes it out (inj_drift_mv, fall3 - fall1, shows
* what was taken out). Each fall is read from 1 us after the drain is steered to INT to 1 us
* before it is steered back, so that the steering edges' charge stays out:
*   inj_eff_pct = 100 (Q2 - (Q1 + Q3)/2) / ((I2 - I1) (tint - 2 us))
* Q is the fall times INT's capacitance at the middle of that fall, from AC runs of the same
* deck after the transient, in the integrating state with no photocurrent and INT held at
* that level through a switch that is open in the transient. inj_window_gain_pct is the same
* over the whole window, edges included: the signal's gain from photocurrent to INT.
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/cell_env.spice

.param bg_lo = 50n bg_hi = 0.5u
.param i1_lo = 5n i2_lo = 20n i1_hi = 50n i2_hi = 200n
.param t_lb = 1u
.param t_ls = {t_lb + 4*tsub_lo}
.param t_hb = {t_ls + 4*tsub_lo}
.param t_hs = {t_hb + 4*tsub_hi}
.param tstop = {t_hs + 4*tsub_hi + 1u}
Vp_tls p_tls 0 {t_ls}
Vp_ths p_ths 0 {t_hs}
Vp_vdd p_vdd 0 {vdd}
Vp_dilo p_dilo 0 {i2_lo - i1_lo}
Vp_dihi p_dihi 0 {i2_hi - i1_hi}

* no photocurrent at time zero, so that the AC runs see idle detectors
.param ul = {bg_lo*1e6} uh = {bg_hi*1e6}
Vph0 ph0 0 PWL(0 0 0.5u {ul} {t_hb} {ul} {t_hb+tr} {uh})
Vph1 ph1 0 PWL(0 0 0.5u {ul} {t_ls} {ul} {t_ls+tr} {ul+i1_lo*1e6} {t_hb} {ul+i1_lo*1e6} {t_hb+tr} {uh}
+ {t_hs} {uh} {t_hs+tr} {uh+i1_hi*1e6})
Vph2 ph2 0 PWL(0 0 0.5u {ul} {t_ls} {ul} {t_ls+tr} {ul+i2_lo*1e6} {t_hb} {ul+i2_lo*1e6} {t_hb+tr} {uh}
+ {t_hs} {uh} {t_hs+tr} {uh+i2_hi*1e6})
Vph3 ph3 0 PWL(0 0 0.5u {ul} {t_ls} {ul} {t_ls+tr} {ul+i1_lo*1e6} {t_hb} {ul+i1_lo*1e6} {t_hb+tr} {uh}
+ {t_hs} {uh} {t_hs+tr} {uh+i1_hi*1e6})

* integrating state for the AC run, forced on the phase sums (all zero in the transient)
Iac_sel 0 s0 DC 0
Iac_steer 0 ssteer DC 0
Iac_rstb 0 srstb DC 0
Iac_sh 0 ssh DC 0
Iac_rng 0 srng DC 0
Iac_pre 0 spre DC 0
.model levsw sw(vt=0.5 vh=0.1 ron=10k roff=1e16)
Vlev lev 0 0.9
Vlevc levc 0 0
Slev xcell.int lev levc 0 levsw
Iint 0 xcell.int DC 0 AC 1

Xlb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_lb} hi=0 sk=0 integ=0 calm=1
Xls s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_ls} hi=0
Xhb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_hb} hi=1 sk=0 integ=0 calm=1
Xhs s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_hs} hi=1

.tran {tstep} {tstop} 0 {tmax}
.control
* loop counters and results live in the const plot, which outlasts every analysis
let r = 0
let j = 0
let k = 0
let tc = 0
let td = 0
let sw = vector(6)
let swf = vector(6)
let mid = vector(6)
let cap = vector(6)
save v(xcell.int) p_vdd p_tls p_ths p_tsub_lo p_tsub_hi p_tskimend_lo p_tskimend_hi p_trso p_tint p_tread_int p_dilo p_dihi
run
let vv = v(p_vdd)[0]
let tv = v(p_tint)[0]
let dl = v(p_dilo)[0]
let dh = v(p_dihi)[0]
set vh = $&vv
set tint = $&tv
set dilo = $&dl
set dihi = $&dh
while r < 2
  if r = 0
    let t0 = v(p_tls)[0]
    let tsub = v(p_tsub_lo)[0]
    let tis = v(p_tskimend_lo)[0] + v(p_trso)[0]
  else
    let t0 = v(p_ths)[0]
    let tsub = v(p_tsub_hi)[0]
    let tis = v(p_tskimend_hi)[0] + v(p_trso)[0]
  end
  let j = 0
  while j < 3
    let ta = t0 + (j + 1)*tsub + tis
    let tb = ta + v(p_tint)[0] + v(p_tread_int)[0]
    let tc = ta + 1u
    let td = ta + v(p_tint)[0] - 1u
    meas tran va find v(xcell.int) at=$&ta
    meas tran vb find v(xcell.int) at=$&tb
    meas tran vc find v(xcell.int) at=$&tc
    meas tran vd find v(xcell.int) at=$&td
    let swf[3*r + j] = va - vb
    let sw[3*r + j] = vc - vd
    let mid[3*r + j] = (vc + vd)/2
    let j = j + 1
  end
  let r = r + 1
end

* INT's capacitance in the integrating state at the middle of each swing, from its impedance
* at 10 kHz: detector 0 selected and steered, RST open, SH tracking, no photocurrent
alter iac_sel dc = $vh
alter iac_steer dc = $vh
alter iac_rstb dc = $vh
alter iac_sh dc = $vh
alter iac_pre dc = $vh
alter vlevc dc = 1
while k < 6
  if k = 3
    alter iac_rng dc = $vh
  end
  let lv = mid[k]
  alter vlev dc = $&lv
  ac lin 1 10k 10k
  let cap[k] = imag(1/v(xcell.int))/(2*pi*10k)
  let k = k + 1
end

let r = 0
while r < 2
  if r = 0
    let di = $dilo
  else
    let di = $dihi
  end
  let q1 = cap[3*r]*sw[3*r]
  let q2 = cap[3*r + 1]*sw[3*r + 1]
  let q3 = cap[3*r + 2]*sw[3*r + 2]
  let eff = 100*(q2 - (q1 + q3)/2)/(di*($tint - 2u))
  echo "inj_eff_pct = $&eff"
  let g1 = cap[3*r]*swf[3*r]
  let g2 = cap[3*r + 1]*swf[3*r + 1]
  let g3 = cap[3*r + 2]*swf[3*r + 2]
  let gain = 100*(g2 - (g1 + g3)/2)/(di*$tint)
  echo "inj_window_gain_pct = $&gain"
  let dr = 1e3*(swf[3*r + 2] - swf[3*r])
  echo "inj_drift_mv = $&dr"
  let cp = 1e12*cap[3*r + 1]
  echo "cint_pf = $&cp"
  let r = r + 1
end
.endc
.end
