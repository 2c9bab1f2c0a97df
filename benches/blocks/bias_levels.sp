bias_levels -- the bias block's output levels and its current, from a transient
* 1 uA into IBIAS; VCM has no load yet, so it sits on 1 Gohm.
Vddb VDDB 0 {vdd}
Iref 0 IBIAS 1u
XB IBIAS VBP VCP VCN VCS VCM VPRE VDDB 0 bias
Rvcm VCM 0 1G
.tran 0.1u 100u
.control
run
let n = length(time) - 1
let ibt = (-i(vddb)[n] + 1e-6)*1e6
let vcs_sg = v(vddb)[n] - v(vcs)[n]
let vpre_sg = v(vddb)[n] - v(vpre)[n]
let vcnv = v(vcn)[n]
let vcn_ibias_mv = 1000*(v(vcn)[n] - v(ibias)[n])
let vbpv = v(vbp)[n]
let vcpv = v(vcp)[n]
echo "bias_total_ua = $&ibt"
echo "vcs_sg_v = $&vcs_sg"
echo "vpre_sg_v = $&vpre_sg"
echo "vcn_v = $&vcnv"
echo "vcn_minus_ibias_mv = $&vcn_ibias_mv"
echo "vbp_v = $&vbpv"
echo "vcp_v = $&vcpv"
.endc
.end
