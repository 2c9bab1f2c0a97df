Lewskim inl bench: integration nonlinearity and full signal of both ranges at the highest background
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/cell_env.spice

.param bg_lo = 100n step_lo = 5n
.param bg_hi = 1u step_hi = 50n
.param t_lb = 1u
.param t_la = {t_lb + 4*tsub_lo}
.param t_pre = {t_la + 4*tsub_lo}
.param t_lc = {t_pre + tsub_hi}
.param t_hb = {t_lc + 4*tsub_lo}
.param t_ha = {t_hb + 4*tsub_hi}
.param t_hc = {t_ha + 4*tsub_hi}
.param tstop = {t_hc + 4*tsub_hi + 6u}
Vp_tla p_tla 0 {t_la}
Vp_steplo p_steplo 0 {step_lo}
Vp_stephi p_stephi 0 {step_hi}
Vp_tlc p_tlc 0 {t_lc}
Vp_tha p_tha 0 {t_ha}
Vp_thc p_thc 0 {t_hc}

* photocurrents (1 V = 1 uA): detectors 0..3 carry steps 4 1 2 3 in frame a and 8 5 6 7
* in frame c; background alone in the background frames
.param ul = {bg_lo*1e6} sl = {step_lo*1e6} uh = {bg_hi*1e6} sh = {step_hi*1e6}
Vph0 ph0 0 PWL(0 {ul} {t_la} {ul} {t_la+tr} {ul+4*sl} {t_lc} {ul+4*sl} {t_lc+tr} {ul+8*sl}
+ {t_hb} {ul+8*sl} {t_hb+tr} {uh} {t_ha} {uh} {t_ha+tr} {uh+4*sh} {t_hc} {uh+4*sh} {t_hc+tr} {uh+8*sh})
Vph1 ph1 0 PWL(0 {ul} {t_la} {ul} {t_la+tr} {ul+1*sl} {t_lc} {ul+1*sl} {t_lc+tr} {ul+5*sl}
+ {t_hb} {ul+5*sl} {t_hb+tr} {uh} {t_ha} {uh} {t_ha+tr} {uh+1*sh} {t_hc} {uh+1*sh} {t_hc+tr} {uh+5*sh})
Vph2 ph2 0 PWL(0 {ul} {t_la} {ul} {t_la+tr} {ul+2*sl} {t_lc} {ul+2*sl} {t_lc+tr} {ul+6*sl}
+ {t_hb} {ul+6*sl} {t_hb+tr} {uh} {t_ha} {uh} {t_ha+tr} {uh+2*sh} {t_hc} {uh+2*sh} {t_hc+tr} {uh+6*sh})
Vph3 ph3 0 PWL(0 {ul} {t_la} {ul} {t_la+tr} {ul+3*sl} {t_lc} {ul+3*sl} {t_lc+tr} {ul+7*sl}
+ {t_hb} {ul+7*sl} {t_hb+tr} {uh} {t_ha} {uh} {t_ha+tr} {uh+3*sh} {t_hc} {uh+3*sh} {t_hc+tr} {uh+7*sh})

Xlb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_lb} hi=0 sk=0 integ=0 calm=1
* frame a follows calibration directly, with no warm-up frame
Xla s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_la} hi=0
* an idle high-range sub-frame, so that detector 0's top step is the first integration after
* RANGE falls (range_change_mv)
Xpre s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_pre} hi=1 det=3 sk=0 integ=0
Xlc s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_lc} hi=0
Xhb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_hb} hi=1 sk=0 integ=0 calm=1
Xha s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_ha} hi=1
Xhc s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_hc} hi=1

.tran {tstep} {tstop} 0 {tmax}
.control
save v(out) v(xcell.int) v(xcell.hold) p_steplo p_stephi p_tsub_lo p_tsub_hi p_tskimend_lo p_tskimend_hi p_trso p_tint p_tla p_tlc p_tha p_thc p_tread_int p_tread_out
run
set wr_singlescale
set wr_vecnames
wrdata inl.dat v(out) v(xcell.int) v(xcell.hold)
* transfer.txt: range (0 low, 1 high), signal (A), OUT at the sample, INT at the start
* and end of integration (V); tools/plot_transfer.py draws it
echo "# range signal_a out_v int_start_v int_end_v" > transfer.txt
let r = 0
while r < 2
  if r = 0
    let t0 = v(p_tla)[0]
    let t0c = v(p_tlc)[0]
    let tsub = v(p_tsub_lo)[0]
    let tis = v(p_tskimend_lo)[0] + v(p_trso)[0]
    let step = v(p_steplo)[0]
  else
    let t0 = v(p_tha)[0]
    let t0c = v(p_thc)[0]
    let tsub = v(p_tsub_hi)[0]
    let tis = v(p_tskimend_hi)[0] + v(p_trso)[0]
    let step = v(p_stephi)[0]
  end
  let x = vector(8)
  let y = vector(8)
  let stp = vector(8)
  let stp[0] = 4
  let stp[1] = 1
  let stp[2] = 2
  let stp[3] = 3
  let stp[4] = 8
  let stp[5] = 5
  let stp[6] = 6
  let stp[7] = 7
  let j = 0
  while j < 8
    if j < 4
      let ts = t0 + j*tsub
    else
      let ts = t0c + (j - 4)*tsub
    end
    let tread = ts + tsub + v(p_tread_out)[0]
    let tia = ts + tis
    let tib = tia + v(p_tint)[0] + v(p_tread_int)[0]
    meas tran o find v(out) at=$&tread
    meas tran ia find v(xcell.int) at=$&tia
    meas tran ib find v(xcell.int) at=$&tib
    let x[j] = stp[j]*step
    if j = 4
      let swing = ia - ib
    end
    let y[j] = o
    let xs = x[j]
    echo "$&r $&xs $&o $&ia $&ib" >> transfer.txt
    let j = j + 1
  end
  let mx = mean(x)
  let my = mean(y)
  let slope = mean((x - mx)*(y - my))/mean((x - mx)*(x - mx))
  let res = y - (my + slope*(x - mx))
  let inl = 100*vecmax(abs(res))/0.6
  let osw = abs(y[4] - y[1])*8/7
  if r = 0
*   second review, case 1: detector 0's top step, the first integration after RANGE went
*   low again, against the line through the other seven points
    let x7 = vector(7)
    let y7 = vector(7)
    let i = 0
    let j = 0
    while j < 8
      if j ne 4
        let x7[i] = x[j]
        let y7[i] = y[j]
        let i = i + 1
      end
      let j = j + 1
    end
    let mx7 = mean(x7)
    let my7 = mean(y7)
    let sl7 = mean((x7 - mx7)*(y7 - my7))/mean((x7 - mx7)*(x7 - mx7))
    let rc = 1e3*(y[4] - (my7 + sl7*(x[4] - mx7)))
    echo "range_change_mv = $&rc"
  end
  echo "inl_pct = $&inl"
  echo "full_signal_v = $&swing"
  echo "out_swing_v = $&osw"
  let r = r + 1
end
.endc
.end
