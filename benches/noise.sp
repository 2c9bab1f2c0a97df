Lewskim noise bench: output noise estimate from .noise, low range, 100 nA background, 85 C
* ngspice has no periodic noise analysis, so each phase is held in its DC state by static
* controls and tools/noise_terms.py weights and adds the terms. The detector is noiseless.
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/cell_env.spice

* .noise gives no spectra under KLU
.option sparse
.param dnoise = 0
.param ibg_n = 100n step_n = 5n vlev = 0.9
.param qpert = 1f tpert = 1u tpw = 0.1u
Vp_tfine p_tfine 0 {tfine_lo}
Vp_tread p_tread 0 {tpert + tpw + 20n}
Vp_ibg p_ibg 0 {ibg_n}
Vp_step p_step 0 {step_n}
Btemp ptemp 0 V = temper

VlSEL0 lSEL0 0 {vdd}
VlSEL1 lSEL1 0 0
VlSEL2 lSEL2 0 0
VlSEL3 lSEL3 0 0
VlCAL lCAL 0 {vdd}
VlPHI1 lPHI1 0 {vdd}
VlPHI2 lPHI2 0 {vdd}
VlSKIM lSKIM 0 0
VlPRESET lPRESET 0 0
VlRST lRST 0 {vdd}
VlSTEER lSTEER 0 0
VlSH lSH 0 {vdd}
VlRANGE lRANGE 0 0
VlRSEL lRSEL 0 {vdd}
VlCALM lCALM 0 0
Vph0 ph0 0 DC {ibg_n*1e6} AC 1
Vph1 ph1 0 {ibg_n*1e6}
Vph2 ph2 0 {ibg_n*1e6}
Vph3 ph3 0 {ibg_n*1e6}

* the calibration source is replaced by a plain one, so that no loop runs through it
Icalx_n 0 calx DC {vdd}
Ical_n 0 ICAL DC {10*ibg_n}

* bench holds, open (1e15 ohm) unless altered; noiseless
Vlev lev 0 {vlev}
Vmemg memlev 0 0
Rmemg xcell.xskim.memg memlev 1e15 noisy=0
Efine finelev 0 xcell.xskim.memf 0 1
Rfine xcell.xskim.memg finelev 1e15 noisy=0
Ifine 0 xcell.xskim.memg DC 0
* the known charge on MEMG in the fine state's transient
Ipert 0 xcell.xskim.memg PWL(0 0 {tpert} 0 {tpert+1n} {qpert/tpw} {tpert+tpw} {qpert/tpw} {tpert+tpw+1n} 0)
Vint intlev 0 {vlev}
Rint xcell.int intlev 1e15 noisy=0
Hin nina 0 Vint 1
Vhold holdlev 0 DC {vlev} AC 0
Rhold xcell.hold holdlev 1e15 noisy=0
Iint_ac 0 xcell.int DC 0 AC 0
Ihold_ac 0 xcell.hold DC 0 AC 0

.control
set filetype=ascii
op
set tc = $&v(ptemp)
set vh = $&v(vdd)
set ibg = $&v(p_ibg)
set stp = $&v(p_step)
set tw = $&v(p_tint)

* memorize: MEMG, gm from a 1 % step of ICAL, and the noise that PHI1 samples on MEMG
set g1 = $&v(xcell.xskim.memg)
let ic1 = 10.1*$ibg
alter ical_n dc = $&ic1
let ip1 = 1.01e6*$ibg
alter vph0 dc = $&ip1
op
set g2 = $&v(xcell.xskim.memg)
let ic0 = 10*$ibg
alter ical_n dc = $&ic0
let ip0 = 1e6*$ibg
alter vph0 dc = $&ip0
let gm = abs(0.01*$ibg/($g2 - $g1))
set gms = $&gm
noise v(xcell.xskim.memg) vph0 dec 20 1 1g
set vnm = $&onoise_total

* fine: PHI1 open, PHI2 and CAL on, and the noise on MEMG that PHI2 samples
* MEMG's DC is held at MEMF's through a noiseless 10 Tohm, so the memory carries ICAL/10 as
* it did in memorize; a fixed level a millivolt off would move SKO by volts. MEMG's own
* leakage (pA at 85 C) is fed from a bench source, taken from a first operating point through
* 1 Gohm, so that the hold carries almost nothing and SKO stays at its memorized level.
alter vlphi1 dc = 0
alter rfine = 1e9
op
let ileak = (v(xcell.xskim.memf) - v(xcell.xskim.memg))/1e9
alter ifine dc = $&ileak
alter rfine = 1e13
op
let dsko = 1e3*(v(xcell.xskim.sko) - $g1)
set dskos = $&dsko
let tread = v(p_tread)
let tend = tread + v(p_tfine)
let tstop = tend + 1e-6
set treads = $&tread
set tends = $&tend
set tstops = $&tstop
noise v(xcell.xskim.memg) vph0 dec 20 1 1g
set vnc = $&onoise_total

* fine: the share of a charge put on MEMG that is left when PHI2 opens
tran 0.1u $tstops 0 1u
let dmemg = v(xcell.xskim.memg) - v(xcell.xskim.memg)[0]
meas tran fine_kick_v find v(dmemg) at=$treads
meas tran fine_end_v find v(dmemg) at=$tends
let left = fine_end_v/fine_kick_v
set lefts = $&left
alter vlphi1 dc = $vh
alter rfine = 1e15
alter ifine dc = 0

* hold: the follower's output noise, and its gain
alter vlsh dc = 0
alter rhold = 1
alter @vhold[acmag] = 1
ac lin 1 10k 10k
let gsf = abs(v(out))
set gains = $&gsf
alter @vhold[acmag] = 0
noise v(out) vph0 dec 20 1 1g
set vnf = $&onoise_total

* HOLD's capacitance with SH open
alter rhold = 1e9
alter @ihold_ac[acmag] = 1
ac lin 1 10k 10k
let ch = 1/(2*pi*10k*abs(v(xcell.hold)))
set chs = $&ch
alter @ihold_ac[acmag] = 0
alter rhold = 1e15

* INT's capacitance while integrating: detector 0 steered, RST open, SH tracking, no current
alter vlsh dc = $vh
alter vlcal dc = 0
alter vlphi1 dc = 0
alter vlphi2 dc = 0
alter vlrst dc = 0
alter vlsteer dc = $vh
alter vlpreset dc = $vh
alter ical_n dc = 0
alter vph0 dc = 0
alter rint = 1e9
alter @iint_ac[acmag] = 1
ac lin 1 10k 10k
let ci = 1/(2*pi*10k*abs(v(xcell.int)))
set cis = $&ci
alter @iint_ac[acmag] = 0

* integrate: skimmer on at its memorized level, noise current into INT
* from 1 Hz, a one-second observation, because nothing double-samples the OTA's 1/f noise
alter vlpreset dc = 0
alter vlskim dc = $vh
alter vmemg dc = $g1
alter rmemg = 1
alter rint = 1
let ip2 = 1e6*($ibg + $stp)
alter vph0 dc = $&ip2
noise v(nina) vph0 dec 20 1 100meg 1
setplot previous
write noise_int.raw
setplot next

echo "tint $tw" > noise_params.txt
echo "fmin 1" >> noise_params.txt
echo "cint $cis" >> noise_params.txt
echo "chold $chs" >> noise_params.txt
echo "temp_c $tc" >> noise_params.txt
echo "gain_sf $gains" >> noise_params.txt
echo "gm_mem $gms" >> noise_params.txt
echo "vn_coarse $vnm" >> noise_params.txt
echo "vn_fine $vnc" >> noise_params.txt
echo "fine_left $lefts" >> noise_params.txt
echo "vn_follower $vnf" >> noise_params.txt
let cp = 1e12*$cis
let hp = 1e12*$chs
let gu = 1e6*$gms
echo "cint_pf = $&cp"
echo "chold_pf = $&hp"
echo "memory_gm_us = $&gu"
echo "follower_gain = $gains"
echo "temp_c = $tc"
let lp = 100*$lefts
echo "fine_left_pct = $&lp"
echo "fine_sko_shift_mv = $dskos"
.endc
.end
