* Two blocks and the bias, as an extraction and a schematic would give them
.subckt amp in out nbias pbias avdd avss
X0 avss nbias tail avss sg13_hv_nmos w=4u l=2u
X1 tail nbias avss avss sg13_hv_nmos w=4u l=2u
X2 out in tail avss sg13_hv_nmos w=10u l=1u
X3 out pbias avdd avdd sg13_hv_pmos
+ w=8u l=2u
X4 load nbias avss avss sg13_hv_nmos w=4u l=2u
.ends
.subckt shifter a y avdd avss
XM1 y a avss avss sg13_hv_nmos w=1u l=0.45u
.ends
.subckt bias ibias nbias pbias avdd avss
XMD nbias nbias avss avss sg13_hv_nmos w=20u l=2u
XMP pbias pbias avdd avdd sg13_hv_pmos w=40u l=2u
.ends
