sbdi_loop_est: loop gain of the injection loop through the sbdi block, detector 0 at 50 nA and 0.5 uA
* The loop is broken at OTAO: the OTA drives a second sbdi in the same state, so it keeps its
* real load (gsel, the gate hold capacitor, wire), while the sbdi under test takes the
* injected signal on its OTAO pin. DC is closed through a 1e12 H choke, AC enters through
* 1 F; T = -V(oo)/V(ot). A loop gain more than 20 deg from 0 at 0.1 Hz reads pm_deg = -999.

.include $ROOT/benches/lib/detector.spice

VDD VDD 0 {vdd}
VDUMP VDUMP 0 1.3
Iref 0 IBIAS 1u
VON ON 0 {vdd}
VZ ZERO 0 0
Vref vrefn 0 0.35
Rcom vrefn DETCOM 1k
Xdet0 D0 DETCOM ph0 detector
Vph0 ph0 0 0.05
* detectors 1 to 3 and the load's detectors held apart from the common, so that no
* current of theirs flows through it
VDH DH 0 0.35

XBIAS IBIAS VBP VCP VCN VCS VCM VPRE VDD 0 bias
XOTA DETCOM INN oo VBP VCP VCN VDD 0 ota
XSBDI D0 DH DH DH INN ot INT SKB VDUMP ON ZERO ZERO ZERO ZERO VCM VDD 0 sbdi
VINT INT 0 1.3
RSKB SKB 0 1e12

* the OTA's own load: a second sbdi in the same state
XLOAD DH DH DH DH INL oo INL2 SKL VDUMP ON ZERO ZERO ZERO ZERO VCM VDD 0 sbdi
VINL2 INL2 0 1.3
RINL INL 0 1e12
RSKL SKL 0 1e12

Lb oo ot 1e12
Cb ot inj 1
Vinj inj 0 DC 0 AC 1

.control
set noaskquit
foreach id 0.05 0.5
  alter vph0 dc = $id
  op
  let vo = v(oo)
  set otaos = "$&vo"
  ac dec 40 0.1 100meg
  let t = -v(oo)/v(ot)
  let tdb = db(t)
  let tph = 180*cph(t)/pi
  meas ac fc when tdb=0
  meas ac phc find tph when tdb=0
  meas ac phl find tph at=0.1
  meas ac t1k find tdb at=1e3
  let pm = 180 + phc
  if abs(phl) gt 20
    let pm = -999
  end
  if $id = 0.05
    echo "phase_deg_0hz1_50n = $&phl"
    echo "pm_deg_50n = $&pm"
    echo "fc_hz_50n = $&fc"
    echo "loopgain_db_1k_50n = $&t1k"
    echo "otao_v_50n = $otaos"
  else
    echo "phase_deg_0hz1_500n = $&phl"
    echo "pm_deg_500n = $&pm"
    echo "fc_hz_500n = $&fc"
    echo "loopgain_db_1k_500n = $&t1k"
    echo "otao_v_500n = $otaos"
  end
  destroy all
end
.endc

.end
