* dda, cut down to the devices on vo
.subckt dda vcd vref fb vrep vo vw tap_g2 tap_g4 tap_g8 nbias pbias pd_hv pd_hv_b avdd avss
X3 avss nbias vo avss sg13_hv_nmos w=4u l=2u
X23 avdd n1 vo avdd sg13_hv_pmos w=10u
+ l=1u
X39 vo tap_g2 cap_cmim l=14u w=14u
X98 nc vo cap_cmim l=26u w=26u
X107 VO net_26_5 avss rppd l=48.5u w=1u
X108 net_26_5 net_26_6 avss rppd l=48.5u w=1u
Cw58 avss vo 3.5e-14
.ends
.subckt window vw vrep
X1 vo vw avss rppd l=1u w=1u
.ends
