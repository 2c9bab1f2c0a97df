Lewskim frames bench: frame-to-frame output difference at half well over 8 frames from power-up, under the synthesised sequencer (stretch)
* The high range reaches 8 frames soonest (2.4 ms against 8.5 ms for the low range).
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/sequencer_cosim.spice
.include $ROOT/benches/lib/cell_env.spice

.param bg = 0.75u sig = 0.2u
.param tpup = 2u

* sequencer inputs: reset released and EN raised once the supplies are up
.param nen = 46
Vrst_n seq_rst_n 0 PWL(0 0 3u 0 {3u + tr} {vdd})
Ven seq_en 0 PWL(0 0 {nen*tclk} 0 {nen*tclk + tr} {vdd})
Vrange seq_range 0 {vdd}

* EN rises half a period ahead of rising edge nen. Two synchroniser flops, the start of the
* count and the output register then raise SEL0 on edge nen + 3. A high-range sub-frame is
* TEND_HI clock counts of rtl/sequencer.sv, which is tsub_hi.
.param tsub = {tsub_hi}
.param t_b = {(nen + 3.5)*tclk}
.param t_f = {t_b + 4*tsub}
.param tstop = {t_f + 32*tsub + 6u}
Vp_tf p_tf 0 {t_f}
Vp_tsub p_tsub 0 {tsub}
Vp_vdd p_vdd 0 {vdd}

* signal on in the select gap before the first skimming frame
.param t_sig = {t_f - tclk/2}
Vph0 ph0 0 PWL(0 {bg*1e6} {t_sig} {bg*1e6} {t_sig+tr} {(bg+sig)*1e6})
Vph1 ph1 0 PWL(0 {bg*1e6} {t_sig} {bg*1e6} {t_sig+tr} {(bg+sig)*1e6})
Vph2 ph2 0 PWL(0 {bg*1e6} {t_sig} {bg*1e6} {t_sig+tr} {(bg+sig)*1e6})
Vph3 ph3 0 PWL(0 {bg*1e6} {t_sig} {bg*1e6} {t_sig+tr} {(bg+sig)*1e6})

.tran {tstep} {tstop} 0 {tmax}
.control
save v(out) v(lsel0) p_tf p_tsub p_tread_out p_vdd
run
let t0 = v(p_tf)[0]
let tsub = v(p_tsub)[0]

* the reads are timed from the counts, so the first skimming select must rise within
* a quarter period of its clock edge, or no figure is printed
let vhalf = v(p_vdd)[0]/2
meas tran t_start when v(lsel0)=$&vhalf rise=2
let lag = t_start - t0
let lag_ns = 1e9*lag
echo "select_lag_ns = $&lag_ns"

let y = vector(32)
let j = 0
while j < 32
  let tread = t0 + (j + 1)*tsub + v(p_tread_out)[0]
  meas tran o find v(out) at=$&tread
  let y[j] = o
  let j = j + 1
end
let worst = 0
let spread = 0
let k = 0
while k < 4
  let hi = y[k]
  let lo = y[k]
  let n = 1
  while n < 8
    let d = abs(y[4*n + k] - y[4*(n - 1) + k])
    if d gt worst
      let worst = d
    end
    if y[4*n + k] gt hi
      let hi = y[4*n + k]
    end
    if y[4*n + k] lt lo
      let lo = y[4*n + k]
    end
    let n = n + 1
  end
  if hi - lo gt spread
    let spread = hi - lo
  end
  let k = k + 1
end
let fd = 1e3*worst
let sp = 1e3*spread
if lag gt 0 and lag lt 25e-9
  echo "frame_diff_mv = $&fd"
  echo "out_spread_mv = $&sp"
else
  echo "the sequencer is off its clock counts"
end
.endc
.end
