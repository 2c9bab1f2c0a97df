* ota_noise -- bias + ota: input-referred noise density from 1 Hz to 1 MHz, OUT at 0.70 V
* OUT held by a DC servo on INN (noiseless, open above about 0.01 Hz); noise input is the INP
* source. Bias noise (VBP, VCN, VCP) is included. Sparse solver (KLU breaks .noise).
Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}
Iref 0 ibias 1u
XB ibias vbp vcp vcn vcs vcm vpre vddb 0 bias
Vp inp 0 dc 0.35 ac 1
Vtgt tgt 0 0.7
Eerr e 0 out tgt 1000
Rlp e f 1G noisy=0
Clp f 0 1
Vinn inn f 0
XO inp inn out vbp vcp vcn vdd 0 ota
Cw out 0 50f
.control
set num_threads=1
set sqrnoise
op
noise v(out) vp dec 10 1 10meg
setplot noise1
let en = sqrt(inoise_spectrum)*1e9
let e1 = en[0]
let e100 = en[20]
let e1k = en[30]
let e10k = en[40]
let e100k = en[50]
let e1m = en[60]
echo "en_1_nv = $&e1"
echo "en_100_nv = $&e100"
echo "en_1k_nv = $&e1k"
echo "en_10k_nv = $&e10k"
echo "en_100k_nv = $&e100k"
echo "en_1m_nv = $&e1m"
* spectrum for the datasheet plot (not figures)
let k = 0
while k < length(en)
  let fq = frequency[k]
  let ek = en[k]
  echo "spec $&fq $&ek"
  let k = k + 1
end
.endc
.end
