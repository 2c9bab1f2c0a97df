sbdi_switches: on-resistance of the sbdi switches over their voltage ranges
* Both terminals of each switch sit at one level and ron = 1/(sum of the gds of its devices)
* at VDS = 0. Internal nodes reach the level through the closed switch itself, with MI and MC
* held off (gate and VCM at 0 V). Ranges: dsel 0.5 to 1.3 V, ssel 0.4 to 0.7 V, gsel 0.45 to
* 0.95 V, dump 1.2 to 1.3 V.

VDD VDD 0 {vdd}
VV VV 0 0.9
VON ON 0 {vdd}
VZ ZERO 0 0
VDK DK 0 0.35
RINN1 INN1 0 1e12
RINN2 INN2 0 1e12
RINN3 INN3 0 1e12

* dsel and ssel
X1 DK DK DK DK INN1 ZERO VV VV VV ON ZERO ZERO ZERO ON ZERO VDD 0 sbdi
* gsel
X2 DK DK DK DK INN2 VV VV VV VV ON ZERO ZERO ZERO ZERO ZERO VDD 0 sbdi
* dump, slice 0 deselected
X3 DK DK DK DK INN3 ZERO VV VV VV ZERO ZERO ZERO ZERO ZERO ZERO VDD 0 sbdi

.control
set noaskquit
let mdsel = 0
let mssel = 0
let mgsel = 0
let mdump = 0
foreach v 0.40 0.45 0.50 0.60 0.70 0.80 0.90 0.95 1.00 1.10 1.20 1.30
  alter vv dc = $v
  op
  let vnow = v(vv)
  let rdsel = 1e-3/(@m.x1.xs0.xmdn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.x1.xs0.xmdp.msky130_fd_pr__pfet_01v8_lvt[gds])
  let rssel = 1e-3/@m.x1.xs0.xmss.msky130_fd_pr__nfet_01v8[gds]
  let rgsel = 1e-3/(@m.x2.xs0.xmgn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.x2.xs0.xmgp.msky130_fd_pr__pfet_01v8_lvt[gds])
  let rdump = 1e-3/(@m.x3.xs0.xmpn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.x3.xs0.xmpp.msky130_fd_pr__pfet_01v8_lvt[gds])
  let tag = floor(vnow*100+0.5)
  if vnow gt 0.49
    echo "ron_dsel_kohm_v$&tag = $&rdsel"
    if rdsel gt mdsel
      let mdsel = rdsel
    end
  end
  if vnow lt 0.71
    echo "ron_ssel_kohm_v$&tag = $&rssel"
    if rssel gt mssel
      let mssel = rssel
    end
  end
  if vnow gt 0.44
    if vnow lt 0.96
      echo "ron_gsel_kohm_v$&tag = $&rgsel"
      if rgsel gt mgsel
        let mgsel = rgsel
      end
    end
  end
  if vnow gt 1.19
    echo "ron_dump_kohm_v$&tag = $&rdump"
    if rdump gt mdump
      let mdump = rdump
    end
  end
end
echo "ron_dsel_kohm_max = $&mdsel"
echo "ron_ssel_kohm_max = $&mssel"
echo "ron_gsel_kohm_max = $&mgsel"
echo "ron_dump_kohm_max = $&mdump"
.endc
.end
