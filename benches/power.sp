Lewskim power bench: supply power averaged over a frame, tt
* A background frame, then one low-range frame of four sub-frames (the longer frame,
* 125 us a sub-frame) at 75 nA background and 20 nA signal. Power is taken over the
* second frame: VDD times (I(VDD) less the column sink's current) plus VDD times IBIAS.
* VDDSK, VDUMP, VRST and ICAL carry only skimmed, detector, integrated and calibration
* current there, which the specification excludes. power_idle_uw is the background frame's,
* with the preset's sink current from VDDSK counted.
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/cell_env.spice

.param bg = 75n sig = 20n
.param t_b = 1u
.param t_f = {t_b + 4*tsub_lo}
.param tstop = {t_f + 4*tsub_lo + 1u}
Vp_tf p_tf 0 {t_f}
Vph0 ph0 0 PWL(0 {bg*1e6} {t_f} {bg*1e6} {t_f+tr} {(bg+sig)*1e6})
Vph1 ph1 0 PWL(0 {bg*1e6} {t_f} {bg*1e6} {t_f+tr} {(bg+sig)*1e6})
Vph2 ph2 0 PWL(0 {bg*1e6} {t_f} {bg*1e6} {t_f+tr} {(bg+sig)*1e6})
Vph3 ph3 0 PWL(0 {bg*1e6} {t_f} {bg*1e6} {t_f+tr} {(bg+sig)*1e6})
Xb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_b} hi=0 sk=0 integ=0 calm=1
Xf s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_f} hi=0

.tran {tstep} {tstop} 0 {tmax}
.control
save i(vdd) v(vdd) i(vddsk) i(vcolsrc) p_tf p_tsub_lo p_iref
run
let ta = v(p_tf)[0]
let tb = ta + 4*v(p_tsub_lo)[0]
meas tran idd avg i(vdd) from=$&ta to=$&tb
meas tran vddv avg v(vdd) from=$&ta to=$&tb
meas tran icol avg i(vcolsrc) from=$&ta to=$&tb
* ngspice reads a supply's delivered current as negative
let iddn = -idd - icol
let p = 1e6*(vddv*iddn + vddv*v(p_iref)[0])
let iua = 1e6*iddn
echo "power_uw = $&p"
echo "idd_ua = $&iua"
let icua = 1e6*icol
echo "column_ua = $&icua"
* idle: the background frame, where VDDSK feeds the preset's sink and not a skimmed current
let tc = ta - 4*v(p_tsub_lo)[0]
meas tran iddi avg i(vdd) from=$&tc to=$&ta
meas tran iski avg i(vddsk) from=$&tc to=$&ta
meas tran icoli avg i(vcolsrc) from=$&tc to=$&ta
let pi = 1e6*(vddv*(-iddi - icoli + v(p_iref)[0]) - vddv*iski)
echo "power_idle_uw = $&pi"
.endc
.end
