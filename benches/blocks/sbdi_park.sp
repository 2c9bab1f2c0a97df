sbdi_park: deselected detectors against DSENSE over a frame, both ranges
* Each range runs three frames of four sub-frames (detectors 0 1 2 3, 0 1 2 3, 0 1 2 0), so
* detectors 0 to 2 are held for three sub-frames of the second frame and detector 3 for four.
* The skimmer is absent: a current source into SKB returns each detector's background
* (block bench only).

.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/detector.spice

.param vref = 0.35 rcom = 1k vrst = 1.3 iref = 1u
* backgrounds (uA) of detectors 0 to 3, low range then high range
.param b0l = 0.05 b1l = 0.14 b2l = 0.1 b3l = 0.075
.param b0h = 1.4 b1h = 0.5 b2h = 1.0 b3h = 0.75
.param tl = 1u
.param th = {tl + 12*tsub_lo}
.param tend = {th + 12*tsub_hi}
.param tsw = {th - 0.3u}

VDD VDD 0 {vdd}
VRST VRST 0 {vrst}
VDUMP VDUMP 0 {vrst}
Iref 0 IBIAS {iref}

Vref vrefn 0 {vref}
Rcom vrefn DETCOM {rcom}
Xdet0 D0 DETCOM ph0 detector
Xdet1 D1 DETCOM ph1 detector
Xdet2 D2 DETCOM ph2 detector
Xdet3 D3 DETCOM ph3 detector
Vph0 ph0 0 PWL(0 {b0l} {tsw} {b0l} {tsw+0.1u} {b0h})
Vph1 ph1 0 PWL(0 {b1l} {tsw} {b1l} {tsw+0.1u} {b1h})
Vph2 ph2 0 PWL(0 {b2l} {tsw} {b2l} {tsw+0.1u} {b2h})
Vph3 ph3 0 PWL(0 {b3l} {tsw} {b3l} {tsw+0.1u} {b3h})

XBIAS IBIAS VBP VCP VCN VCS VCM VPRE VDD 0 bias
XOTA DETCOM INN OTAO VBP VCP VCN VDD 0 ota
XSBDI D0 D1 D2 D3 INN OTAO INT SKB VDUMP lSEL0 lSEL1 lSEL2 lSEL3 lSTEER VCM VDD 0 sbdi
XINT INT lRANGE lRST VRST VDD 0 integrator
Rinn INN DETCOM 1e9

* skimmer stand-in: the selected detector's background while SKIM is closed
Bskim 0 SKB I = 1e-6 * v(lSKIM) / vdd * (v(ph0)*v(lSEL0) + v(ph1)*v(lSEL1) + v(ph2)*v(lSEL2) + v(ph3)*v(lSEL3)) / vdd
Cskim SKB 0 30f

Xl1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={tl} hi=0 det=0
Xl2 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={tl+tsub_lo} hi=0 det=1
Xl3 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={tl+2*tsub_lo} hi=0 det=2
Xl4 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={tl+3*tsub_lo} hi=0 det=3
Xl5 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={tl+4*tsub_lo} hi=0 det=0
Xl6 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={tl+5*tsub_lo} hi=0 det=1
Xl7 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={tl+6*tsub_lo} hi=0 det=2
Xl8 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={tl+7*tsub_lo} hi=0 det=3
Xl9 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={tl+8*tsub_lo} hi=0 det=0
Xl10 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={tl+9*tsub_lo} hi=0 det=1
Xl11 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={tl+10*tsub_lo} hi=0 det=2
Xl12 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={tl+11*tsub_lo} hi=0 det=0
Xh1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={th} hi=1 det=0
Xh2 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={th+tsub_hi} hi=1 det=1
Xh3 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={th+2*tsub_hi} hi=1 det=2
Xh4 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={th+3*tsub_hi} hi=1 det=3
Xh5 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={th+4*tsub_hi} hi=1 det=0
Xh6 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={th+5*tsub_hi} hi=1 det=1
Xh7 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={th+6*tsub_hi} hi=1 det=2
Xh8 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={th+7*tsub_hi} hi=1 det=3
Xh9 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={th+8*tsub_hi} hi=1 det=0
Xh10 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={th+9*tsub_hi} hi=1 det=1
Xh11 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={th+10*tsub_hi} hi=1 det=2
Xh12 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={th+11*tsub_hi} hi=1 det=0

* holds: detector k from the end of its select in the second frame to its next select
Vp_tl p_tl 0 {tl}
Vp_th p_th 0 {th}
Vp_tend p_tend 0 {tend}

* gmin down from 1e-12, which would leak about 1 pA from each held gate
.option gmin=1e-15

.control
set noaskquit
op
let tx = v(p_tend)
set tstop = $&tx
save d0 d1 d2 d3 detcom p_tl p_th p_tsub_lo p_tsub_hi
tran 20n $tstop 0 100n
let dv0 = d0 - detcom
let dv1 = d1 - detcom
let dv2 = d2 - detcom
let dv3 = d3 - detcom
foreach r 0 1
  if $r = 0
    let t0 = v(p_tl)[0]
    let ts = v(p_tsub_lo)[0]
    set tag = lo
  else
    let t0 = v(p_th)[0]
    let ts = v(p_tsub_hi)[0]
    set tag = hi
  end
  let worst = 0
  foreach k 0 1 2 3
    let ta = t0 + ($k + 5) * ts - 50e-9
    let tb = t0 + ($k + 8) * ts
    if $k eq 3
      let tb = t0 + 12 * ts - 0.5e-6
    end
    meas tran dmax max dv$k from=$&ta to=$&tb
    meas tran dmin min dv$k from=$&ta to=$&tb
    let m = 1e3 * abs(dmax)
    if abs(dmin) gt abs(dmax)
      let m = 1e3 * abs(dmin)
    end
    if m gt worst
      let worst = m
    end
    echo "park_{$tag}_d{$k}_mv = $&m"
  end
  echo "park_{$tag}_mv = $&worst"
end
.endc

.end
