int_switches: on-resistance of every switch on INT (and on OTAO) over its voltage range
* Plain deck for tools/blocksim (CELLS="sbdi integrator sample_hold follower"); meant for ss_cold
* (1.62 V, ss, -40 C: where R4 found plain switches dark) but runs at any corner.
* Each switch is measured in place in its block: both of its terminals are held at the same
* voltage V and ron = 1/(sum of the channel conductances gds of its devices) at VDS = 0,
* read from the operating point, for V = 0.45..1.3 V. Nodes inside a block (MI drain, HOLD,
* bottom plate) reach V through the closed switch itself, since nothing else loads them.
* Prints ron_<switch>_kohm_v<100 V> (v50 = 0.50 V) and ron_<switch>_kohm_max over the switch's
* working range.
*   dsel  MI drain - INT        (sbdi, SEL0 and STEER high, MI off: OTAO at 0 V)
*   rst   VRST - INT            (integrator, RST high; VRST tied to INT for the ron curve)
*   sh    INT - HOLD            (sample_hold, SH high)
*   rng   bottom plate - VSS    (integrator, RANGE high; at its own node, ~0 V)
*   pc    VRST - bottom plate   (integrator, RANGE low, RST high: the issue-4 precharge)
*   gsel  OTAO - MI gate, park VGPARK - MI gate (sbdi; 0.45..0.95 V)
* Also rst_reff_kohm_int0p65 = (1.2 - 0.65 V)/I: RST's large-signal resistance at the start of a
* reset from the bottom of a full-signal swing, VRST = 1.2 V.

VDD vdd 0 {vdd}
VV  vv  0 0.9
VDK dk  0 0.35
VDUMP vdump 0 1.2
VR12 vr12 0 1.2
VINT6 int6 0 0.65

* dsel: detector 0 selected and steered, MI held off (gate at 0 V through gsel)
X1 dk dk dk dk inn1 zero vv dk zero vdump vdd zero zero zero vdd vdd 0 sbdi
VZ zero 0 0
RINN1 inn1 0 1e9
* rst and rng: RST on, RANGE high, VRST tied to INT
X2 vv vdd vdd vv vdd 0 integrator
* sh: tracking, HOLD reached only through the switch
X3 vv hold3 vdd vdd 0 sample_hold
* gsel (slice 0) and park (slices 1..3): OTAO and VGPARK at V
X4 dk dk dk dk inn4 vv vr12 dk vv vdump vdd zero zero zero zero vdd 0 sbdi
RINN4 inn4 0 1e9
* pc: RANGE low, RST on, plate precharged to VRST = V
X5 int5 zero vdd vv vdd 0 integrator
VINT5 int5 vv 0
* RST large-signal: VRST 1.2 V, INT held at 0.65 V
X6 int6 vdd vdd vr12 vdd 0 integrator

.control
set noaskquit
* maxima over each switch's working range: dsel, sh 0.5..1.3 V; gsel, park 0.45..0.95 V;
* rst and pc only ever close onto VRST, so their maxima are over 1.1..1.3 V (VRST's range).
let mdsel = 0
let msh = 0
let mgsel = 0
let mpark = 0
let mrst = 0
let mpc = 0
foreach v 0.45 0.50 0.60 0.70 0.80 0.90 0.95 1.00 1.10 1.20 1.30
  alter vv dc = $v
  op
  let vnow = v(vv)
  let rdsel = 1e-3/(@m.x1.xs0.xmdn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.x1.xs0.xmdp.msky130_fd_pr__pfet_01v8_lvt[gds])
  let rrst  = 1e-3/@m.x2.xmrst.msky130_fd_pr__pfet_01v8_lvt[gds]
  let rsh   = 1e-3/(@m.x3.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.x3.xmp.msky130_fd_pr__pfet_01v8_lvt[gds])
  let rpc   = 1e-3/@m.x5.xmpc.msky130_fd_pr__pfet_01v8_lvt[gds]
  let rgsel = 1e-3/(@m.x4.xs0.xmgn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.x4.xs0.xmgp.msky130_fd_pr__pfet_01v8_lvt[gds])
  let rpark = 1e-3/(@m.x4.xs1.xmkn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.x4.xs1.xmkp.msky130_fd_pr__pfet_01v8_lvt[gds])
  let tag = floor(vnow*100+0.5)
  echo "ron_dsel_kohm_v$&tag = $&rdsel"
  echo "ron_sh_kohm_v$&tag = $&rsh"
  echo "ron_rst_kohm_v$&tag = $&rrst"
  echo "ron_pc_kohm_v$&tag = $&rpc"
  echo "ron_gsel_kohm_v$&tag = $&rgsel"
  echo "ron_park_kohm_v$&tag = $&rpark"
  if vnow > 0.49
    if rdsel > mdsel
      let mdsel = rdsel
    end
    if rsh > msh
      let msh = rsh
    end
  end
  if vnow < 0.96
    if rgsel > mgsel
      let mgsel = rgsel
    end
    if rpark > mpark
      let mpark = rpark
    end
  end
  if vnow > 1.09
    if rrst > mrst
      let mrst = rrst
    end
    if rpc > mpc
      let mpc = rpc
    end
  end
end
let rrng = 1e-3/@m.x2.xmrg.msky130_fd_pr__nfet_01v8[gds]
let vpl = v(x2.pl)
let ireff = i(vint6)
let reff = (1.2-0.65)/ireff/1e3
echo "ron_dsel_kohm_max = $&mdsel"
echo "ron_sh_kohm_max = $&msh"
echo "ron_rst_kohm_max = $&mrst"
echo "ron_pc_kohm_max = $&mpc"
echo "ron_gsel_kohm_max = $&mgsel"
echo "ron_park_kohm_max = $&mpark"
echo "ron_rng_kohm = $&rrng"
echo "rng_plate_v = $&vpl"
echo "rst_reff_kohm_int0p65 = $&reff"
.endc
.end
