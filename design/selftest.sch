v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vcd}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=up_hv}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=up_hv_b}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=down_hv}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=down_hv_b}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=nbias}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=pmode}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=avdd}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=avss}
T {source into vcd while up_hv is high and down_hv low} -60 -390 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPS l=2u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=pmode}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=ps}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {two pmode units (the range block's copy of pbias) cut to 15u, about 4.1 uA: 0.2 V on the 50 kohm at vcd, the same shift as MNS gives} 190 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -190 0 0 {name=MPON l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 1 {name=l5 sig_type=std_logic lab=ps}
C {lab_pin.sym} -20 -190 0 0 {name=l6 sig_type=std_logic lab=up_hv_b}
C {lab_pin.sym} 20 -160 0 1 {name=l7 sig_type=std_logic lab=pm}
C {lab_pin.sym} 20 -190 0 1 {name=l8 sig_type=std_logic lab=avdd}
T {switch, 0.12 V of drop with MPIN at 4 uA (slow_cold), so MPS keeps 1 V across it} 190 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MPIN l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l9 sig_type=std_logic lab=pm}
C {lab_pin.sym} -20 -80 0 0 {name=l10 sig_type=std_logic lab=down_hv}
C {lab_pin.sym} 20 -50 0 1 {name=l11 sig_type=std_logic lab=vcd}
C {lab_pin.sym} 20 -80 0 1 {name=l12 sig_type=std_logic lab=avdd}
T {opens the source while down_hv is high; narrow, since its drain junction leaks into vcd} 190 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 30 0 0 {name=MPOFF l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l13 sig_type=std_logic lab=ps}
C {lab_pin.sym} -20 30 0 0 {name=l14 sig_type=std_logic lab=up_hv}
C {lab_pin.sym} 20 60 0 1 {name=l15 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=avdd}
T {steers the source to avss while up_hv is low, holding ps near its level when switched in} 190 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=MPOFFD l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l17 sig_type=std_logic lab=ps}
C {lab_pin.sym} -20 140 0 0 {name=l18 sig_type=std_logic lab=down_hv_b}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 140 0 1 {name=l20 sig_type=std_logic lab=avdd}
T {and while down_hv is high} 190 130 0 0 0.25 0.25 {}
T {both switches in series: with up_hv and down_hv high together the block passes nothing} -60 250 0 0 0.25 0.25 {}
T {sink out of vcd while down_hv is high and up_hv low} 1180 -390 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -300 0 0 {name=MNS l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 1 {name=l21 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1220 -300 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1260 -270 0 1 {name=l23 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1260 -300 0 1 {name=l24 sig_type=std_logic lab=avss}
T {two nbias units, 4 uA} 1430 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -190 0 0 {name=MNON l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -220 0 1 {name=l25 sig_type=std_logic lab=nm}
C {lab_pin.sym} 1220 -190 0 0 {name=l26 sig_type=std_logic lab=down_hv}
C {lab_pin.sym} 1260 -160 0 1 {name=l27 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1260 -190 0 1 {name=l28 sig_type=std_logic lab=avss}
T {switch, 0.15 V of drop with MNIN at 4 uA; l 2u, so its off current stays below the junction leak} 1430 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -80 0 0 {name=MNIN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -110 0 1 {name=l29 sig_type=std_logic lab=vcd}
C {lab_pin.sym} 1220 -80 0 0 {name=l30 sig_type=std_logic lab=up_hv_b}
C {lab_pin.sym} 1260 -50 0 1 {name=l31 sig_type=std_logic lab=nm}
C {lab_pin.sym} 1260 -80 0 1 {name=l32 sig_type=std_logic lab=avss}
T {opens the sink while up_hv is high; minimum width, since its drain junction leaks into vcd} 1430 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 30 0 0 {name=MNOFF l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 0 0 1 {name=l33 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 30 0 0 {name=l34 sig_type=std_logic lab=down_hv_b}
C {lab_pin.sym} 1260 60 0 1 {name=l35 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1260 30 0 1 {name=l36 sig_type=std_logic lab=avss}
T {steers the sink to avdd while down_hv is low} 1430 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 140 0 0 {name=MNOFFU l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 110 0 1 {name=l37 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 140 0 0 {name=l38 sig_type=std_logic lab=up_hv}
C {lab_pin.sym} 1260 170 0 1 {name=l39 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1260 140 0 1 {name=l40 sig_type=std_logic lab=avss}
T {and while up_hv is high} 1430 130 0 0 0.25 0.25 {}
T {steering keeps each current flowing, so no node charges to a rail while the test is off} 1180 250 0 0 0.25 0.25 {}
