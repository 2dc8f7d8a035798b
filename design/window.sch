v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=vw}
C {ipin.sym} -700 -560 0 0 {name=p2 lab=vc_hi}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=vc_lo}
C {iopin.sym} -700 -480 0 0 {name=p4 lab=vc0}
C {opin.sym} -700 -440 0 0 {name=p5 lab=vrep}
C {opin.sym} -700 -400 0 0 {name=p6 lab=hi_hv}
C {opin.sym} -700 -360 0 0 {name=p7 lab=lo_hv}
C {ipin.sym} -700 -320 0 0 {name=p8 lab=nbias}
C {ipin.sym} -700 -280 0 0 {name=p9 lab=pbias}
C {ipin.sym} -700 -240 0 0 {name=p10 lab=pd_hv}
C {ipin.sym} -700 -200 0 0 {name=p11 lab=pd_hv_b}
C {iopin.sym} -700 -160 0 0 {name=p12 lab=avdd}
C {iopin.sym} -700 -120 0 0 {name=p13 lab=avss}
T {PORTS} -740 -680 0 0 0.4 0.4 {}
T {pbias is not used in this block.} -740 -40 0 0 0.25 0.25 {}
T {VC0 AND REPLICA} 0 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -560 0 0 {name=MD l=2u w=272u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l14 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 -560 0 0 {name=l15 sig_type=std_logic lab=vc0}
C {lab_pin.sym} 20 -530 0 1 {name=l16 sig_type=std_logic lab=vc0}
C {lab_pin.sym} 20 -560 0 1 {name=l17 sig_type=std_logic lab=avdd}
T {eight fingers of the unit load at 128 uA, so every load at vc0 carries the unit current} 140 -600 0 0 0.25 0.25 {}
T {and vrep is one unit nMOS Vgs, free of avdd} 140 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -420 0 0 {name=MB l=2u w=256u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l18 sig_type=std_logic lab=vc0}
C {lab_pin.sym} -20 -420 0 0 {name=l19 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -390 0 1 {name=l20 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 -420 0 1 {name=l21 sig_type=std_logic lab=avss}
T {64 nbias units, 128 uA} 140 -440 0 0 0.25 0.25 {}
T {Eight units keep vc0 stiff. Near a trip the next stage's source follower drives its load's drain with the} 140 -200 0 0 0.25 0.25 {}
T {first stage's gain, and the load's gate couples that into vc_hi and, through Rv, into vc0 and the replica.} 140 -180 0 0 0.25 0.25 {}
T {vrep is inside the DDA loop, so a single unit here cost the DDA most of its margin on tap_g8 and tap_g4.} 140 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -290 0 0 {name=MX0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -320 0 1 {name=l22 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 -290 0 0 {name=l23 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 20 -260 0 1 {name=l24 sig_type=std_logic lab=vc0}
C {lab_pin.sym} 20 -290 0 1 {name=l25 sig_type=std_logic lab=avdd}
T {power-down: vc0 to avdd turns every load off} 140 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -560 0 0 {name=MRL l=2u w=510u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -590 0 1 {name=l26 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 780 -560 0 0 {name=l27 sig_type=std_logic lab=vc0}
C {lab_pin.sym} 820 -530 0 1 {name=l28 sig_type=std_logic lab=rs}
C {lab_pin.sym} 820 -560 0 1 {name=l29 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -460 0 0 {name=MRP l=0.4u w=360u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -490 0 1 {name=l30 sig_type=std_logic lab=rs}
C {lab_pin.sym} 780 -460 0 0 {name=l31 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 820 -430 0 1 {name=l32 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 820 -460 0 1 {name=l33 sig_type=std_logic lab=rs}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -360 0 0 {name=MRN l=4.8u w=51u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -390 0 1 {name=l34 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 780 -360 0 0 {name=l35 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 820 -330 0 1 {name=l36 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 -360 0 1 {name=l37 sig_type=std_logic lab=avss}
T {15 copies of the unit inverter, 240 uA: the nMOS sits 0.6 to 0.7 V above threshold,} 1000 -620 0 0 0.25 0.25 {}
T {so gm/I is only about 3 per volt and 15 units are needed to stay under 2 kohm at ss, 3.0 V, 125 C} 1000 -590 0 0 0.25 0.25 {}
T {UPPER TRIP} 0 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -40 0 0 {name=MH1L l=2u w=34u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l40 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 -40 0 0 {name=l41 sig_type=std_logic lab=vc_hi}
C {lab_pin.sym} 20 -10 0 1 {name=l42 sig_type=std_logic lab=hs1}
C {lab_pin.sym} 20 -40 0 1 {name=l43 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 60 0 0 {name=MH1P l=0.4u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l44 sig_type=std_logic lab=hs1}
C {lab_pin.sym} -20 60 0 0 {name=l45 sig_type=std_logic lab=vw}
C {lab_pin.sym} 20 90 0 1 {name=l46 sig_type=std_logic lab=h1}
C {lab_pin.sym} 20 60 0 1 {name=l47 sig_type=std_logic lab=hs1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MH1N l=4.8u w=3.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l48 sig_type=std_logic lab=h1}
C {lab_pin.sym} -20 160 0 0 {name=l49 sig_type=std_logic lab=vw}
C {lab_pin.sym} 20 190 0 1 {name=l50 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 160 0 1 {name=l51 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -40 0 0 {name=MH2L l=2u w=34u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l52 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 380 -40 0 0 {name=l53 sig_type=std_logic lab=vc_hi}
C {lab_pin.sym} 420 -10 0 1 {name=l54 sig_type=std_logic lab=hs2}
C {lab_pin.sym} 420 -40 0 1 {name=l55 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 60 0 0 {name=MH2P l=0.4u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l56 sig_type=std_logic lab=hs2}
C {lab_pin.sym} 380 60 0 0 {name=l57 sig_type=std_logic lab=h1}
C {lab_pin.sym} 420 90 0 1 {name=l58 sig_type=std_logic lab=h2}
C {lab_pin.sym} 420 60 0 1 {name=l59 sig_type=std_logic lab=hs2}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 160 0 0 {name=MH2N l=4.8u w=3.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l60 sig_type=std_logic lab=h2}
C {lab_pin.sym} 380 160 0 0 {name=l61 sig_type=std_logic lab=h1}
C {lab_pin.sym} 420 190 0 1 {name=l62 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 160 0 1 {name=l63 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MH3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l64 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 780 0 0 0 {name=l65 sig_type=std_logic lab=h2}
C {lab_pin.sym} 820 30 0 1 {name=l66 sig_type=std_logic lab=h3}
C {lab_pin.sym} 820 0 0 1 {name=l67 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MH3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l68 sig_type=std_logic lab=h3}
C {lab_pin.sym} 780 100 0 0 {name=l69 sig_type=std_logic lab=h2}
C {lab_pin.sym} 820 130 0 1 {name=l70 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 100 0 1 {name=l71 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=MH4P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l72 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1080 0 0 0 {name=l73 sig_type=std_logic lab=h3}
C {lab_pin.sym} 1120 30 0 1 {name=l74 sig_type=std_logic lab=hi_hv}
C {lab_pin.sym} 1120 0 0 1 {name=l75 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MH4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l76 sig_type=std_logic lab=hi_hv}
C {lab_pin.sym} 1080 100 0 0 {name=l77 sig_type=std_logic lab=h3}
C {lab_pin.sym} 1120 130 0 1 {name=l78 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1120 100 0 1 {name=l79 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 310 0 0 {name=MX1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l80 sig_type=std_logic lab=h1}
C {lab_pin.sym} -20 310 0 0 {name=l81 sig_type=std_logic lab=pd_hv}
C {lab_pin.sym} 20 340 0 1 {name=l82 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 310 0 1 {name=l83 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 310 0 0 {name=MX2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 280 0 1 {name=l84 sig_type=std_logic lab=h2}
C {lab_pin.sym} 380 310 0 0 {name=l85 sig_type=std_logic lab=pd_hv}
C {lab_pin.sym} 420 340 0 1 {name=l86 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 310 0 1 {name=l87 sig_type=std_logic lab=avss}
T {LOWER TRIP} 0 460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=ML1L l=2u w=34u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l90 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 560 0 0 {name=l91 sig_type=std_logic lab=vc_lo}
C {lab_pin.sym} 20 590 0 1 {name=l92 sig_type=std_logic lab=ls1}
C {lab_pin.sym} 20 560 0 1 {name=l93 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=ML1P l=0.4u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l94 sig_type=std_logic lab=ls1}
C {lab_pin.sym} -20 660 0 0 {name=l95 sig_type=std_logic lab=vw}
C {lab_pin.sym} 20 690 0 1 {name=l96 sig_type=std_logic lab=l1}
C {lab_pin.sym} 20 660 0 1 {name=l97 sig_type=std_logic lab=ls1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=ML1N l=4.8u w=3.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l98 sig_type=std_logic lab=l1}
C {lab_pin.sym} -20 760 0 0 {name=l99 sig_type=std_logic lab=vw}
C {lab_pin.sym} 20 790 0 1 {name=l100 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 760 0 1 {name=l101 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 560 0 0 {name=ML2L l=2u w=34u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l102 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 380 560 0 0 {name=l103 sig_type=std_logic lab=vc_lo}
C {lab_pin.sym} 420 590 0 1 {name=l104 sig_type=std_logic lab=ls2}
C {lab_pin.sym} 420 560 0 1 {name=l105 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 660 0 0 {name=ML2P l=0.4u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l106 sig_type=std_logic lab=ls2}
C {lab_pin.sym} 380 660 0 0 {name=l107 sig_type=std_logic lab=l1}
C {lab_pin.sym} 420 690 0 1 {name=l108 sig_type=std_logic lab=l2}
C {lab_pin.sym} 420 660 0 1 {name=l109 sig_type=std_logic lab=ls2}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 760 0 0 {name=ML2N l=4.8u w=3.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l110 sig_type=std_logic lab=l2}
C {lab_pin.sym} 380 760 0 0 {name=l111 sig_type=std_logic lab=l1}
C {lab_pin.sym} 420 790 0 1 {name=l112 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 760 0 1 {name=l113 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=ML3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l114 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 780 600 0 0 {name=l115 sig_type=std_logic lab=l2}
C {lab_pin.sym} 820 630 0 1 {name=l116 sig_type=std_logic lab=lo_hv}
C {lab_pin.sym} 820 600 0 1 {name=l117 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=ML3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l118 sig_type=std_logic lab=lo_hv}
C {lab_pin.sym} 780 700 0 0 {name=l119 sig_type=std_logic lab=l2}
C {lab_pin.sym} 820 730 0 1 {name=l120 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 700 0 1 {name=l121 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 910 0 0 {name=MX3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 880 0 1 {name=l122 sig_type=std_logic lab=l1}
C {lab_pin.sym} -20 910 0 0 {name=l123 sig_type=std_logic lab=pd_hv}
C {lab_pin.sym} 20 940 0 1 {name=l124 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 910 0 1 {name=l125 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 910 0 0 {name=MX4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 880 0 1 {name=l126 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 380 910 0 0 {name=l127 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 420 940 0 1 {name=l128 sig_type=std_logic lab=l2}
C {lab_pin.sym} 420 910 0 1 {name=l129 sig_type=std_logic lab=avdd}
T {SIZES} 0 1060 0 0 0.4 0.4 {}
T {Every modified inverter is the same unit: load 34u/2u, pMOS 24u/0.4u, nMOS 3.4u/4.8u at 16 uA. The second stage re-takes the decision at its own trip.} 0 1110 0 0 0.25 0.25 {}
T {The nMOS has 16.3 um2 of gate because k multiplies the load-gate error. Its W/L of 0.71 at 16 uA puts vrep near 1.35 V at slow_cold, which gives the lower trip current and the DDA pair B tail margin.} 0 1145 0 0 0.25 0.25 {}
T {vrep must stay above 1.2 V at ff, 3.0 V, -40 C, where it is lowest.} 0 1180 0 0 0.25 0.25 {}
T {Load against nMOS sets k = gm(load)/gm(nMOS) near 2.3, and Rv of 8 units in the rectifier goes with it. Both stay in strong inversion over most of the swing, so k moves little with the load gate.} 0 1215 0 0 0.25 0.25 {}
T {The load is wide so that its overdrive stays small at the upper trip, where 3.0 V at -40 C leaves little headroom.} 0 1250 0 0 0.25 0.25 {}
T {The inverter pMOS has its well on its own source and a wide, short channel: its small Vsg keeps the load in saturation at the upper trip. A narrower one is faster but compresses k at the upper trip at 3.0 V, -40 C.} 0 1285 0 0 0.25 0.25 {}
T {Its gate and the nMOS gate load vw: the two first stages put about 52 um2 of gate on the string.} 0 1320 0 0 0.25 0.25 {}
T {The unit current sets the speed of both paths, since the first stage charges the second stage's 16 um2 nMOS gate with the load current.} 0 1355 0 0 0.25 0.25 {}
T {Plain inverters 2u/1u at L 0.45u restore polarity on the upper path and drive 20 fF of wire plus lshift_dn.} 0 1390 0 0 0.25 0.25 {}
T {Power-down clamps 1u/0.5u hold h1, h2, l1 low and l2 high while the loads are off, so no gate is left floating.} 0 1425 0 0 0.25 0.25 {}
