Lewskim park bench: deselected detectors held at the common's sense
* Each range: a background frame, then a skimming frame, each detector at its own constant
* current (90, 110, 85 and 115 nA, ten times that on the high range), so that the OTA sets
* a different gate level for each. A parked detector whose current changed would move by
* that change over gm of its MI, which is physics and not the hold, so the currents change
* only between the ranges. Over the skimming frame each detector is deselected for three
* sub-frames, held only by its gate capacitor; park_bias_mv is its largest distance from
* DETCOM there.
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/cell_env.spice

.param t_lb = 1u
.param t_ls = {t_lb + 4*tsub_lo}
.param t_hb = {t_ls + 4*tsub_lo}
.param t_hs = {t_hb + 4*tsub_hi}
.param tstop = {t_hs + 4*tsub_hi + 1u}
Vp_tls p_tls 0 {t_ls}
Vp_ths p_ths 0 {t_hs}

Vph0 ph0 0 PWL(0 0.090 {t_hb} 0.090 {t_hb+tr} 0.90)
Vph1 ph1 0 PWL(0 0.110 {t_hb} 0.110 {t_hb+tr} 1.10)
Vph2 ph2 0 PWL(0 0.085 {t_hb} 0.085 {t_hb+tr} 0.85)
Vph3 ph3 0 PWL(0 0.115 {t_hb} 0.115 {t_hb+tr} 1.15)

Xlb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_lb} hi=0 sk=0 integ=0 calm=1
Xls s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_ls} hi=0
Xhb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_hb} hi=1 sk=0 integ=0 calm=1
Xhs s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_hs} hi=1

.tran {tstep} {tstop} 0 {tmax}
.control
save v(d0) v(d1) v(d2) v(d3) v(detcom) p_tls p_ths p_tsub_lo p_tsub_hi
run
let e0 = v(d0) - v(detcom)
let e1 = v(d1) - v(detcom)
let e2 = v(d2) - v(detcom)
let e3 = v(d3) - v(detcom)
let r = 0
while r < 2
  if r = 0
    let t0 = v(p_tls)[0]
    let tsub = v(p_tsub_lo)[0]
  else
    let t0 = v(p_ths)[0]
    let tsub = v(p_tsub_hi)[0]
  end
  let worst = 0
  let k = 0
  while k < 4
    let j = 0
    while j < 4
      if j ne k
        let ta = t0 + j*tsub
        let tb = ta + tsub
        if k = 0
          meas tran hi max e0 from=$&ta to=$&tb
          meas tran lo min e0 from=$&ta to=$&tb
        end
        if k = 1
          meas tran hi max e1 from=$&ta to=$&tb
          meas tran lo min e1 from=$&ta to=$&tb
        end
        if k = 2
          meas tran hi max e2 from=$&ta to=$&tb
          meas tran lo min e2 from=$&ta to=$&tb
        end
        if k = 3
          meas tran hi max e3 from=$&ta to=$&tb
          meas tran lo min e3 from=$&ta to=$&tb
        end
        if abs(hi) gt abs(worst)
          let worst = hi
        end
        if abs(lo) gt abs(worst)
          let worst = lo
        end
      end
      let j = j + 1
    end
    let k = k + 1
  end
  let w = 1e3*worst
  echo "park_bias_mv = $&w"
  let r = r + 1
end
.endc
.end
