* A MOS line with a node missing
.subckt amp in out nbias avss
X0 tail nbias sg13_hv_nmos w=4u l=2u
.ends
