* Detector model for the Lewskim benches: one VLWIR photodiode near zero bias.
* Cathode K on the cell's D_k, anode A on the shared common DETCOM.
* Photocurrent flows from K to A inside the detector (out of the cell); its value
* follows the control voltage CTL in microamperes (1 V = 1 uA), so a deck drives it
* with a PWL voltage.
* The shunt carries noisy={dnoise}: the noise bench sets dnoise=0, because the
* specification's output noise excludes the detector's own noise.
.param dnoise = 1
.model dphoto D(IS=10p N=1 CJO=0)
.subckt detector K A CTL
D1 A K dphoto                 ; junction: anode on the common; biased by the OTA's offset in operation
R1 K A 100k noisy={dnoise}    ; shunt (R0 of the photodiode), specification
C1 K A 1p                     ; detector capacitance, specification
G1 K A CTL 0 1e-6             ; photocurrent, 1 uA per volt of CTL
.ends detector
