v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ic_p}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=ic_n}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=vref}
C {opin.sym} -600 -310 0 0 {name=p4 lab=range_hv}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=nbias}
C {opin.sym} -600 -250 0 0 {name=p6 lab=pmode}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=pd_hv}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=pd_hv_b}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=avdd}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=avss}
T {pre-bias replica of the rectifier's, xr = gp + Vsg(MPR) near 1.35 V} -60 -390 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MR0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=pmode}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {half a pmode unit, 1 uA through the replica} 190 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -190 0 0 {name=MNR l=1u w=128u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 1 {name=l5 sig_type=std_logic lab=gn}
C {lab_pin.sym} -20 -190 0 0 {name=l6 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 -160 0 1 {name=l7 sig_type=std_logic lab=xr}
C {lab_pin.sym} 20 -190 0 1 {name=l8 sig_type=std_logic lab=avss}
T {32 fingers of MN, so each MN stands near 1/32 of 1 uA} 190 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MPR l=1u w=256u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l9 sig_type=std_logic lab=xr}
C {lab_pin.sym} -20 -80 0 0 {name=l10 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 -50 0 1 {name=l11 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 -80 0 1 {name=l12 sig_type=std_logic lab=xr}
T {32 fingers of MP, well on the source as in MP} 190 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 30 0 0 {name=MPCN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l13 sig_type=std_logic lab=gn}
C {lab_pin.sym} -20 30 0 0 {name=l14 sig_type=std_logic lab=pd_hv}
C {lab_pin.sym} 20 60 0 1 {name=l15 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=avss}
T {power-down precharge of gn and xr to vref for a fast wake} 190 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MPCX l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l17 sig_type=std_logic lab=xr}
C {lab_pin.sym} -20 140 0 0 {name=l18 sig_type=std_logic lab=pd_hv}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 140 0 1 {name=l20 sig_type=std_logic lab=avss}
T {class-AB diodes of stage C: MP passes the positive half-wave into dc, MN returns the other from avdd} 1240 -390 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -300 0 0 {name=MNC1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l21 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1280 -300 0 0 {name=l22 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1320 -270 0 1 {name=l23 sig_type=std_logic lab=ic_p}
C {lab_pin.sym} 1320 -300 0 1 {name=l24 sig_type=std_logic lab=avss}
T {the rectifier's MN, 9 uA peak from stage C} 1490 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -190 0 0 {name=MPC1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -220 0 1 {name=l25 sig_type=std_logic lab=ic_p}
C {lab_pin.sym} 1280 -190 0 0 {name=l26 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1320 -160 0 1 {name=l27 sig_type=std_logic lab=dc}
C {lab_pin.sym} 1320 -190 0 1 {name=l28 sig_type=std_logic lab=ic_p}
T {the rectifier's MP, well on ic_p to match MPR} 1490 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -80 0 0 {name=MNC2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -110 0 1 {name=l29 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1280 -80 0 0 {name=l30 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1320 -50 0 1 {name=l31 sig_type=std_logic lab=ic_n}
C {lab_pin.sym} 1320 -80 0 1 {name=l32 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 30 0 0 {name=MPC2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 0 0 1 {name=l33 sig_type=std_logic lab=ic_n}
C {lab_pin.sym} 1280 30 0 0 {name=l34 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1320 60 0 1 {name=l35 sig_type=std_logic lab=dc}
C {lab_pin.sym} 1320 30 0 1 {name=l36 sig_type=std_logic lab=ic_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 140 0 0 {name=MDC l=8u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 110 0 1 {name=l37 sig_type=std_logic lab=dc}
C {lab_pin.sym} 1280 140 0 0 {name=l38 sig_type=std_logic lab=dc}
C {lab_pin.sym} 1320 170 0 1 {name=l39 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 140 0 1 {name=l40 sig_type=std_logic lab=avss}
T {takes |Io_C| at a fixed low voltage: a drain swinging above ic_p or ic_n forward-biases the idle MP's well} 1490 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 250 0 0 {name=MCC l=8u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=l41 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1280 250 0 0 {name=l42 sig_type=std_logic lab=dc}
C {lab_pin.sym} 1320 280 0 1 {name=l43 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 250 0 1 {name=l44 sig_type=std_logic lab=avss}
T {320 um2 each for the 2.7 % match budget of Vr, long channel against the Vds swing of cmp} 1490 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 360 0 0 {name=MPDD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 1 {name=l45 sig_type=std_logic lab=dc}
C {lab_pin.sym} 1280 360 0 0 {name=l46 sig_type=std_logic lab=pd_hv}
C {lab_pin.sym} 1320 390 0 1 {name=l47 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 360 0 1 {name=l48 sig_type=std_logic lab=avss}
T {power-down pull-down} 1490 350 0 0 0.25 0.25 {}
T {cmp falls when |Io_C| passes I_R/2} 2540 -390 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -300 0 0 {name=MR3 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l49 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2580 -300 0 0 {name=l50 sig_type=std_logic lab=xi1}
C {lab_pin.sym} 2620 -270 0 1 {name=l51 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2620 -300 0 1 {name=l52 sig_type=std_logic lab=avdd}
T {half of MI3A, (I_R - 4 uA)/2, sourced straight into cmp} 2790 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -190 0 0 {name=MRB l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -220 0 1 {name=l53 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2580 -190 0 0 {name=l54 sig_type=std_logic lab=pmode}
C {lab_pin.sym} 2620 -160 0 1 {name=l55 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2620 -190 0 1 {name=l56 sig_type=std_logic lab=avdd}
T {one pmode unit restores the 2 uA, and tracks MIB1 on the same gate} 2790 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -80 0 0 {name=MRH l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -110 0 1 {name=l57 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2580 -80 0 0 {name=l58 sig_type=std_logic lab=xi1}
C {lab_pin.sym} 2620 -50 0 1 {name=l59 sig_type=std_logic lab=hs}
C {lab_pin.sym} 2620 -80 0 1 {name=l60 sig_type=std_logic lab=avdd}
T {hysteresis share, MI3A/40, about 4 % of I_R/2 and so about 35 mV of vd at the pins} 2790 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 30 0 0 {name=MSW l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 0 0 1 {name=l61 sig_type=std_logic lab=hs}
C {lab_pin.sym} 2580 30 0 0 {name=l62 sig_type=std_logic lab=alarm}
C {lab_pin.sym} 2620 60 0 1 {name=l63 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2620 30 0 1 {name=l64 sig_type=std_logic lab=avdd}
T {passes the share while the alarm is low, so the alarm falls at the lower trip} 2790 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 140 0 0 {name=MPUC l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 110 0 1 {name=l65 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2580 140 0 0 {name=l66 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 2620 170 0 1 {name=l67 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2620 140 0 1 {name=l68 sig_type=std_logic lab=avdd}
T {holds cmp high in power-down} 2790 130 0 0 0.25 0.25 {}
T {inverters to a full-swing range_hv} 3840 -390 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -300 0 0 {name=MI1P l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -330 0 1 {name=l69 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3880 -300 0 0 {name=l70 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 3920 -270 0 1 {name=l71 sig_type=std_logic lab=alarm}
C {lab_pin.sym} 3920 -300 0 1 {name=l72 sig_type=std_logic lab=avdd}
T {long channels cap the crowbar current while cmp passes the trip slowly} 4090 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -190 0 0 {name=MI1N l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -220 0 1 {name=l73 sig_type=std_logic lab=alarm}
C {lab_pin.sym} 3880 -190 0 0 {name=l74 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 3920 -160 0 1 {name=l75 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3920 -190 0 1 {name=l76 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -80 0 0 {name=MI2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -110 0 1 {name=l77 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3880 -80 0 0 {name=l78 sig_type=std_logic lab=alarm}
C {lab_pin.sym} 3920 -50 0 1 {name=l79 sig_type=std_logic lab=alarm_b}
C {lab_pin.sym} 3920 -80 0 1 {name=l80 sig_type=std_logic lab=avdd}
T {2u/1u at L 0.45u as the window's output inverters} 4090 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 30 0 0 {name=MI2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 0 0 1 {name=l81 sig_type=std_logic lab=alarm_b}
C {lab_pin.sym} 3880 30 0 0 {name=l82 sig_type=std_logic lab=alarm}
C {lab_pin.sym} 3920 60 0 1 {name=l83 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3920 30 0 1 {name=l84 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 140 0 0 {name=MI3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 110 0 1 {name=l85 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3880 140 0 0 {name=l86 sig_type=std_logic lab=alarm_b}
C {lab_pin.sym} 3920 170 0 1 {name=l87 sig_type=std_logic lab=range_hv}
C {lab_pin.sym} 3920 140 0 1 {name=l88 sig_type=std_logic lab=avdd}
T {drives 20 fF of wire and lshift_dn} 4090 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 250 0 0 {name=MI3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 220 0 1 {name=l89 sig_type=std_logic lab=range_hv}
C {lab_pin.sym} 3880 250 0 0 {name=l90 sig_type=std_logic lab=alarm_b}
C {lab_pin.sym} 3920 280 0 1 {name=l91 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3920 250 0 1 {name=l92 sig_type=std_logic lab=avss}
T {I_R = 0.804 (vref - vtap)/Rdeg from a copy of the FDTA core} -60 810 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MIB1 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l93 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 900 0 0 {name=l94 sig_type=std_logic lab=pmode}
C {lab_pin.sym} 20 930 0 1 {name=l95 sig_type=std_logic lab=xi1}
C {lab_pin.sym} 20 900 0 1 {name=l96 sig_type=std_logic lab=avdd}
T {FDTA followers, 4 uA} 190 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1010 0 0 {name=MIB2 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 980 0 1 {name=l97 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1010 0 0 {name=l98 sig_type=std_logic lab=pmode}
C {lab_pin.sym} 20 1040 0 1 {name=l99 sig_type=std_logic lab=xi2}
C {lab_pin.sym} 20 1010 0 1 {name=l100 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=MI1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l101 sig_type=std_logic lab=xi1}
C {lab_pin.sym} -20 1120 0 0 {name=l102 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 1150 0 1 {name=l103 sig_type=std_logic lab=si1}
C {lab_pin.sym} 20 1120 0 1 {name=l104 sig_type=std_logic lab=avss}
T {FDTA input devices, so I_R carries the same 0.804 gain} 190 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1230 0 0 {name=MI2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1200 0 1 {name=l105 sig_type=std_logic lab=xi2}
C {lab_pin.sym} -20 1230 0 0 {name=l106 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 20 1260 0 1 {name=l107 sig_type=std_logic lab=si2}
C {lab_pin.sym} 20 1230 0 1 {name=l108 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1340 0 0 {name=MI3A l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l109 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1340 0 0 {name=l110 sig_type=std_logic lab=xi1}
C {lab_pin.sym} 20 1370 0 1 {name=l111 sig_type=std_logic lab=si1}
C {lab_pin.sym} 20 1340 0 1 {name=l112 sig_type=std_logic lab=avdd}
T {side 1 has no sink, so MI3A carries I_R - 4 uA} 190 1330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1450 0 0 {name=MI3B l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1420 0 1 {name=l113 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1450 0 0 {name=l114 sig_type=std_logic lab=xi2}
C {lab_pin.sym} 20 1480 0 1 {name=l115 sig_type=std_logic lab=si2}
C {lab_pin.sym} 20 1450 0 1 {name=l116 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MIS l=2u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l117 sig_type=std_logic lab=si2}
C {lab_pin.sym} -20 1560 0 0 {name=l118 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 1590 0 1 {name=l119 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 1560 0 1 {name=l120 sig_type=std_logic lab=avss}
T {12 nbias units, 24 uA, keep MI3B near 5 uA at I_R = 14.5 uA} 190 1550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1670 0 0 {name=MIPU1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1640 0 1 {name=l121 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1670 0 0 {name=l122 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 20 1700 0 1 {name=l123 sig_type=std_logic lab=xi1}
C {lab_pin.sym} 20 1670 0 1 {name=l124 sig_type=std_logic lab=avdd}
T {power-down pull-ups} 190 1660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1780 0 0 {name=MIPU2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=l125 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1780 0 0 {name=l126 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 20 1810 0 1 {name=l127 sig_type=std_logic lab=xi2}
C {lab_pin.sym} 20 1780 0 1 {name=l128 sig_type=std_logic lab=avdd}
C {sg13g2_pr/rppd.sym} -60 1950 0 0 {name=RI1 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 1920 0 0 {name=l129 sig_type=std_logic lab=si1}
C {lab_pin.sym} -60 1980 0 0 {name=l130 sig_type=std_logic lab=ri_1}
C {sg13g2_pr/rppd.sym} 10 1950 0 0 {name=RI2 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 10 1920 0 0 {name=l131 sig_type=std_logic lab=ri_1}
C {lab_pin.sym} 10 1980 0 0 {name=l132 sig_type=std_logic lab=ri_2}
C {sg13g2_pr/rppd.sym} 80 1950 0 0 {name=RI3 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 1920 0 0 {name=l133 sig_type=std_logic lab=ri_2}
C {lab_pin.sym} 80 1980 0 0 {name=l134 sig_type=std_logic lab=ri_3}
C {sg13g2_pr/rppd.sym} 150 1950 0 0 {name=RI4 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 1920 0 0 {name=l135 sig_type=std_logic lab=ri_3}
C {lab_pin.sym} 150 1980 0 0 {name=l136 sig_type=std_logic lab=ri_4}
C {sg13g2_pr/rppd.sym} 220 1950 0 0 {name=RI5 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 1920 0 0 {name=l137 sig_type=std_logic lab=ri_4}
C {lab_pin.sym} 220 1980 0 0 {name=l138 sig_type=std_logic lab=ri_5}
C {sg13g2_pr/rppd.sym} 290 1950 0 0 {name=RI6 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 290 1920 0 0 {name=l139 sig_type=std_logic lab=ri_5}
C {lab_pin.sym} 290 1980 0 0 {name=l140 sig_type=std_logic lab=ri_6}
C {sg13g2_pr/rppd.sym} 360 1950 0 0 {name=RI7 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1920 0 0 {name=l141 sig_type=std_logic lab=ri_6}
C {lab_pin.sym} 360 1980 0 0 {name=l142 sig_type=std_logic lab=ri_7}
C {sg13g2_pr/rppd.sym} 430 1950 0 0 {name=RI8 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 430 1920 0 0 {name=l143 sig_type=std_logic lab=ri_7}
C {lab_pin.sym} 430 1980 0 0 {name=l144 sig_type=std_logic lab=ri_8}
C {sg13g2_pr/rppd.sym} 500 1950 0 0 {name=RI9 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1920 0 0 {name=l145 sig_type=std_logic lab=ri_8}
C {lab_pin.sym} 500 1980 0 0 {name=l146 sig_type=std_logic lab=ri_9}
C {sg13g2_pr/rppd.sym} 570 1950 0 0 {name=RI10 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 570 1920 0 0 {name=l147 sig_type=std_logic lab=ri_9}
C {lab_pin.sym} 570 1980 0 0 {name=l148 sig_type=std_logic lab=ri_10}
C {sg13g2_pr/rppd.sym} 640 1950 0 0 {name=RI11 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1920 0 0 {name=l149 sig_type=std_logic lab=ri_10}
C {lab_pin.sym} 640 1980 0 0 {name=l150 sig_type=std_logic lab=ri_11}
C {sg13g2_pr/rppd.sym} 710 1950 0 0 {name=RI12 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 710 1920 0 0 {name=l151 sig_type=std_logic lab=ri_11}
C {lab_pin.sym} 710 1980 0 0 {name=l152 sig_type=std_logic lab=ri_12}
C {sg13g2_pr/rppd.sym} 780 1950 0 0 {name=RI13 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1920 0 0 {name=l153 sig_type=std_logic lab=ri_12}
C {lab_pin.sym} 780 1980 0 0 {name=l154 sig_type=std_logic lab=ri_13}
C {sg13g2_pr/rppd.sym} 850 1950 0 0 {name=RI14 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 1920 0 0 {name=l155 sig_type=std_logic lab=ri_13}
C {lab_pin.sym} 850 1980 0 0 {name=l156 sig_type=std_logic lab=ri_14}
C {sg13g2_pr/rppd.sym} 920 1950 0 0 {name=RI15 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 1920 0 0 {name=l157 sig_type=std_logic lab=ri_14}
C {lab_pin.sym} 920 1980 0 0 {name=l158 sig_type=std_logic lab=ri_15}
C {sg13g2_pr/rppd.sym} 990 1950 0 0 {name=RI16 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 990 1920 0 0 {name=l159 sig_type=std_logic lab=ri_15}
C {lab_pin.sym} 990 1980 0 0 {name=l160 sig_type=std_logic lab=si2}
T {Rdeg of the FDTA, 16 units} -60 1990 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -60 2150 0 0 {name=RS1 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 2120 0 0 {name=l161 sig_type=std_logic lab=vref}
C {lab_pin.sym} -60 2180 0 0 {name=l162 sig_type=std_logic lab=t1}
C {sg13g2_pr/rppd.sym} 0 2150 0 0 {name=RS2 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2120 0 0 {name=l163 sig_type=std_logic lab=t1}
C {lab_pin.sym} 0 2180 0 0 {name=l164 sig_type=std_logic lab=t2}
C {sg13g2_pr/rppd.sym} 60 2150 0 0 {name=RS3 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 2120 0 0 {name=l165 sig_type=std_logic lab=t2}
C {lab_pin.sym} 60 2180 0 0 {name=l166 sig_type=std_logic lab=t3}
C {sg13g2_pr/rppd.sym} 120 2150 0 0 {name=RS4 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 2120 0 0 {name=l167 sig_type=std_logic lab=t3}
C {lab_pin.sym} 120 2180 0 0 {name=l168 sig_type=std_logic lab=t4}
C {sg13g2_pr/rppd.sym} 180 2150 0 0 {name=RS5 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 2120 0 0 {name=l169 sig_type=std_logic lab=t4}
C {lab_pin.sym} 180 2180 0 0 {name=l170 sig_type=std_logic lab=t5}
C {sg13g2_pr/rppd.sym} 240 2150 0 0 {name=RS6 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 2120 0 0 {name=l171 sig_type=std_logic lab=t5}
C {lab_pin.sym} 240 2180 0 0 {name=l172 sig_type=std_logic lab=t6}
C {sg13g2_pr/rppd.sym} 300 2150 0 0 {name=RS7 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2120 0 0 {name=l173 sig_type=std_logic lab=t6}
C {lab_pin.sym} 300 2180 0 0 {name=l174 sig_type=std_logic lab=t7}
C {sg13g2_pr/rppd.sym} 360 2150 0 0 {name=RS8 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2120 0 0 {name=l175 sig_type=std_logic lab=t7}
C {lab_pin.sym} 360 2180 0 0 {name=l176 sig_type=std_logic lab=t8}
C {sg13g2_pr/rppd.sym} 420 2150 0 0 {name=RS9 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2120 0 0 {name=l177 sig_type=std_logic lab=t8}
C {lab_pin.sym} 420 2180 0 0 {name=l178 sig_type=std_logic lab=t9}
C {sg13g2_pr/rppd.sym} 480 2150 0 0 {name=RS10 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 2120 0 0 {name=l179 sig_type=std_logic lab=t9}
C {lab_pin.sym} 480 2180 0 0 {name=l180 sig_type=std_logic lab=t10}
C {sg13g2_pr/rppd.sym} 540 2150 0 0 {name=RS11 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 2120 0 0 {name=l181 sig_type=std_logic lab=t10}
C {lab_pin.sym} 540 2180 0 0 {name=l182 sig_type=std_logic lab=t11}
C {sg13g2_pr/rppd.sym} 600 2150 0 0 {name=RS12 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2120 0 0 {name=l183 sig_type=std_logic lab=t11}
C {lab_pin.sym} 600 2180 0 0 {name=l184 sig_type=std_logic lab=t12}
C {sg13g2_pr/rppd.sym} 660 2150 0 0 {name=RS13 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 2120 0 0 {name=l185 sig_type=std_logic lab=t12}
C {lab_pin.sym} 660 2180 0 0 {name=l186 sig_type=std_logic lab=t13}
C {sg13g2_pr/rppd.sym} 720 2150 0 0 {name=RS14 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2120 0 0 {name=l187 sig_type=std_logic lab=t13}
C {lab_pin.sym} 720 2180 0 0 {name=l188 sig_type=std_logic lab=vtap}
C {sg13g2_pr/rppd.sym} 780 2150 0 0 {name=RS15 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2120 0 0 {name=l189 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 780 2180 0 0 {name=l190 sig_type=std_logic lab=t15}
C {sg13g2_pr/rppd.sym} 840 2150 0 0 {name=RS16 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2120 0 0 {name=l191 sig_type=std_logic lab=t15}
C {lab_pin.sym} 840 2180 0 0 {name=l192 sig_type=std_logic lab=t16}
C {sg13g2_pr/rppd.sym} 900 2150 0 0 {name=RS17 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2120 0 0 {name=l193 sig_type=std_logic lab=t16}
C {lab_pin.sym} 900 2180 0 0 {name=l194 sig_type=std_logic lab=t17}
C {sg13g2_pr/rppd.sym} 960 2150 0 0 {name=RS18 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2120 0 0 {name=l195 sig_type=std_logic lab=t17}
C {lab_pin.sym} 960 2180 0 0 {name=l196 sig_type=std_logic lab=t18}
C {sg13g2_pr/rppd.sym} 1020 2150 0 0 {name=RS19 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 2120 0 0 {name=l197 sig_type=std_logic lab=t18}
C {lab_pin.sym} 1020 2180 0 0 {name=l198 sig_type=std_logic lab=t19}
C {sg13g2_pr/rppd.sym} 1080 2150 0 0 {name=RS20 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 2120 0 0 {name=l199 sig_type=std_logic lab=t19}
C {lab_pin.sym} 1080 2180 0 0 {name=l200 sig_type=std_logic lab=t20}
C {sg13g2_pr/rppd.sym} 1140 2150 0 0 {name=RS21 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2120 0 0 {name=l201 sig_type=std_logic lab=t20}
C {lab_pin.sym} 1140 2180 0 0 {name=l202 sig_type=std_logic lab=t21}
C {sg13g2_pr/rppd.sym} 1200 2150 0 0 {name=RS22 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2120 0 0 {name=l203 sig_type=std_logic lab=t21}
C {lab_pin.sym} 1200 2180 0 0 {name=l204 sig_type=std_logic lab=t22}
C {sg13g2_pr/rppd.sym} 1260 2150 0 0 {name=RS23 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2120 0 0 {name=l205 sig_type=std_logic lab=t22}
C {lab_pin.sym} 1260 2180 0 0 {name=l206 sig_type=std_logic lab=t23}
C {sg13g2_pr/rppd.sym} 1320 2150 0 0 {name=RS24 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 2120 0 0 {name=l207 sig_type=std_logic lab=t23}
C {lab_pin.sym} 1320 2180 0 0 {name=l208 sig_type=std_logic lab=t24}
C {sg13g2_pr/rppd.sym} 1380 2150 0 0 {name=RS25 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 2120 0 0 {name=l209 sig_type=std_logic lab=t24}
C {lab_pin.sym} 1380 2180 0 0 {name=l210 sig_type=std_logic lab=t25}
C {sg13g2_pr/rppd.sym} 1440 2150 0 0 {name=RS26 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 2120 0 0 {name=l211 sig_type=std_logic lab=t25}
C {lab_pin.sym} 1440 2180 0 0 {name=l212 sig_type=std_logic lab=t26}
C {sg13g2_pr/rppd.sym} 1500 2150 0 0 {name=RS27 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2120 0 0 {name=l213 sig_type=std_logic lab=t26}
C {lab_pin.sym} 1500 2180 0 0 {name=l214 sig_type=std_logic lab=t27}
C {sg13g2_pr/rppd.sym} 1560 2150 0 0 {name=RS28 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2120 0 0 {name=l215 sig_type=std_logic lab=t27}
C {lab_pin.sym} 1560 2180 0 0 {name=l216 sig_type=std_logic lab=t28}
C {sg13g2_pr/rppd.sym} 1620 2150 0 0 {name=RS29 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 2120 0 0 {name=l217 sig_type=std_logic lab=t28}
C {lab_pin.sym} 1620 2180 0 0 {name=l218 sig_type=std_logic lab=t29}
C {sg13g2_pr/rppd.sym} 1680 2150 0 0 {name=RS30 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2120 0 0 {name=l219 sig_type=std_logic lab=t29}
C {lab_pin.sym} 1680 2180 0 0 {name=l220 sig_type=std_logic lab=t30}
C {sg13g2_pr/rppd.sym} 1740 2150 0 0 {name=RS31 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 2120 0 0 {name=l221 sig_type=std_logic lab=t30}
C {lab_pin.sym} 1740 2180 0 0 {name=l222 sig_type=std_logic lab=t31}
C {sg13g2_pr/rppd.sym} 1800 2150 0 0 {name=RS32 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2120 0 0 {name=l223 sig_type=std_logic lab=t31}
C {lab_pin.sym} 1800 2180 0 0 {name=l224 sig_type=std_logic lab=t32}
C {sg13g2_pr/rppd.sym} -60 2290 0 0 {name=RS33 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 2260 0 0 {name=l225 sig_type=std_logic lab=t32}
C {lab_pin.sym} -60 2320 0 0 {name=l226 sig_type=std_logic lab=t33}
C {sg13g2_pr/rppd.sym} 0 2290 0 0 {name=RS34 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2260 0 0 {name=l227 sig_type=std_logic lab=t33}
C {lab_pin.sym} 0 2320 0 0 {name=l228 sig_type=std_logic lab=t34}
C {sg13g2_pr/rppd.sym} 60 2290 0 0 {name=RS35 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 2260 0 0 {name=l229 sig_type=std_logic lab=t34}
C {lab_pin.sym} 60 2320 0 0 {name=l230 sig_type=std_logic lab=t35}
C {sg13g2_pr/rppd.sym} 120 2290 0 0 {name=RS36 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 2260 0 0 {name=l231 sig_type=std_logic lab=t35}
C {lab_pin.sym} 120 2320 0 0 {name=l232 sig_type=std_logic lab=t36}
C {sg13g2_pr/rppd.sym} 180 2290 0 0 {name=RS37 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 2260 0 0 {name=l233 sig_type=std_logic lab=t36}
C {lab_pin.sym} 180 2320 0 0 {name=l234 sig_type=std_logic lab=t37}
C {sg13g2_pr/rppd.sym} 240 2290 0 0 {name=RS38 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 2260 0 0 {name=l235 sig_type=std_logic lab=t37}
C {lab_pin.sym} 240 2320 0 0 {name=l236 sig_type=std_logic lab=t38}
C {sg13g2_pr/rppd.sym} 300 2290 0 0 {name=RS39 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2260 0 0 {name=l237 sig_type=std_logic lab=t38}
C {lab_pin.sym} 300 2320 0 0 {name=l238 sig_type=std_logic lab=t39}
C {sg13g2_pr/rppd.sym} 360 2290 0 0 {name=RS40 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2260 0 0 {name=l239 sig_type=std_logic lab=t39}
C {lab_pin.sym} 360 2320 0 0 {name=l240 sig_type=std_logic lab=t40}
C {sg13g2_pr/rppd.sym} 420 2290 0 0 {name=RS41 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2260 0 0 {name=l241 sig_type=std_logic lab=t40}
C {lab_pin.sym} 420 2320 0 0 {name=l242 sig_type=std_logic lab=t41}
C {sg13g2_pr/rppd.sym} 480 2290 0 0 {name=RS42 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 2260 0 0 {name=l243 sig_type=std_logic lab=t41}
C {lab_pin.sym} 480 2320 0 0 {name=l244 sig_type=std_logic lab=t42}
C {sg13g2_pr/rppd.sym} 540 2290 0 0 {name=RS43 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 2260 0 0 {name=l245 sig_type=std_logic lab=t42}
C {lab_pin.sym} 540 2320 0 0 {name=l246 sig_type=std_logic lab=t43}
C {sg13g2_pr/rppd.sym} 600 2290 0 0 {name=RS44 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2260 0 0 {name=l247 sig_type=std_logic lab=t43}
C {lab_pin.sym} 600 2320 0 0 {name=l248 sig_type=std_logic lab=t44}
C {sg13g2_pr/rppd.sym} 660 2290 0 0 {name=RS45 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 2260 0 0 {name=l249 sig_type=std_logic lab=t44}
C {lab_pin.sym} 660 2320 0 0 {name=l250 sig_type=std_logic lab=t45}
C {sg13g2_pr/rppd.sym} 720 2290 0 0 {name=RS46 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2260 0 0 {name=l251 sig_type=std_logic lab=t45}
C {lab_pin.sym} 720 2320 0 0 {name=l252 sig_type=std_logic lab=t46}
C {sg13g2_pr/rppd.sym} 780 2290 0 0 {name=RS47 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2260 0 0 {name=l253 sig_type=std_logic lab=t46}
C {lab_pin.sym} 780 2320 0 0 {name=l254 sig_type=std_logic lab=t47}
C {sg13g2_pr/rppd.sym} 840 2290 0 0 {name=RS48 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2260 0 0 {name=l255 sig_type=std_logic lab=t47}
C {lab_pin.sym} 840 2320 0 0 {name=l256 sig_type=std_logic lab=t48}
C {sg13g2_pr/rppd.sym} 900 2290 0 0 {name=RS49 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2260 0 0 {name=l257 sig_type=std_logic lab=t48}
C {lab_pin.sym} 900 2320 0 0 {name=l258 sig_type=std_logic lab=t49}
C {sg13g2_pr/rppd.sym} 960 2290 0 0 {name=RS50 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2260 0 0 {name=l259 sig_type=std_logic lab=t49}
C {lab_pin.sym} 960 2320 0 0 {name=l260 sig_type=std_logic lab=t50}
C {sg13g2_pr/rppd.sym} 1020 2290 0 0 {name=RS51 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 2260 0 0 {name=l261 sig_type=std_logic lab=t50}
C {lab_pin.sym} 1020 2320 0 0 {name=l262 sig_type=std_logic lab=t51}
C {sg13g2_pr/rppd.sym} 1080 2290 0 0 {name=RS52 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 2260 0 0 {name=l263 sig_type=std_logic lab=t51}
C {lab_pin.sym} 1080 2320 0 0 {name=l264 sig_type=std_logic lab=t52}
C {sg13g2_pr/rppd.sym} 1140 2290 0 0 {name=RS53 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2260 0 0 {name=l265 sig_type=std_logic lab=t52}
C {lab_pin.sym} 1140 2320 0 0 {name=l266 sig_type=std_logic lab=t53}
C {sg13g2_pr/rppd.sym} 1200 2290 0 0 {name=RS54 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2260 0 0 {name=l267 sig_type=std_logic lab=t53}
C {lab_pin.sym} 1200 2320 0 0 {name=l268 sig_type=std_logic lab=t54}
C {sg13g2_pr/rppd.sym} 1260 2290 0 0 {name=RS55 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2260 0 0 {name=l269 sig_type=std_logic lab=t54}
C {lab_pin.sym} 1260 2320 0 0 {name=l270 sig_type=std_logic lab=t55}
C {sg13g2_pr/rppd.sym} 1320 2290 0 0 {name=RS56 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 2260 0 0 {name=l271 sig_type=std_logic lab=t55}
C {lab_pin.sym} 1320 2320 0 0 {name=l272 sig_type=std_logic lab=t56}
C {sg13g2_pr/rppd.sym} 1380 2290 0 0 {name=RS57 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 2260 0 0 {name=l273 sig_type=std_logic lab=t56}
C {lab_pin.sym} 1380 2320 0 0 {name=l274 sig_type=std_logic lab=t57}
C {sg13g2_pr/rppd.sym} 1440 2290 0 0 {name=RS58 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 2260 0 0 {name=l275 sig_type=std_logic lab=t57}
C {lab_pin.sym} 1440 2320 0 0 {name=l276 sig_type=std_logic lab=t58}
C {sg13g2_pr/rppd.sym} 1500 2290 0 0 {name=RS59 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2260 0 0 {name=l277 sig_type=std_logic lab=t58}
C {lab_pin.sym} 1500 2320 0 0 {name=l278 sig_type=std_logic lab=t59}
C {sg13g2_pr/rppd.sym} 1560 2290 0 0 {name=RS60 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2260 0 0 {name=l279 sig_type=std_logic lab=t59}
C {lab_pin.sym} 1560 2320 0 0 {name=l280 sig_type=std_logic lab=t60}
C {sg13g2_pr/rppd.sym} 1620 2290 0 0 {name=RS61 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 2260 0 0 {name=l281 sig_type=std_logic lab=t60}
C {lab_pin.sym} 1620 2320 0 0 {name=l282 sig_type=std_logic lab=t61}
C {sg13g2_pr/rppd.sym} 1680 2290 0 0 {name=RS62 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2260 0 0 {name=l283 sig_type=std_logic lab=t61}
C {lab_pin.sym} 1680 2320 0 0 {name=l284 sig_type=std_logic lab=t62}
C {sg13g2_pr/rppd.sym} 1740 2290 0 0 {name=RS63 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 2260 0 0 {name=l285 sig_type=std_logic lab=t62}
C {lab_pin.sym} 1740 2320 0 0 {name=l286 sig_type=std_logic lab=t63}
C {sg13g2_pr/rppd.sym} 1800 2290 0 0 {name=RS64 w=1e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2260 0 0 {name=l287 sig_type=std_logic lab=t63}
C {lab_pin.sym} 1800 2320 0 0 {name=l288 sig_type=std_logic lab=tsw}
T {64 units of 20.6 kohm, 1.25 uA from vref: vtap after 14 units (vref - 0.361 V)} -60 2450 0 0 0.25 0.25 {}
T {Vr falls near 2.5 (vref - vtap) and rises a share higher, since v1d - v2d = 0.4 vd and stage C carries Io/2 against I_R/2} -60 2475 0 0 0.25 0.25 {}
T {14 of 64 units is set from simulation: the falling trip comes out about 1 % under 2.5 (vref - vtap), from mirror errors and vref's drop} -60 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -60 2650 0 0 {name=RG1 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 2620 0 0 {name=l289 sig_type=std_logic lab=vref}
C {lab_pin.sym} -60 2680 0 0 {name=l290 sig_type=std_logic lab=g1}
C {sg13g2_pr/rppd.sym} 0 2650 0 0 {name=RG2 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2620 0 0 {name=l291 sig_type=std_logic lab=g1}
C {lab_pin.sym} 0 2680 0 0 {name=l292 sig_type=std_logic lab=g2}
C {sg13g2_pr/rppd.sym} 60 2650 0 0 {name=RG3 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 2620 0 0 {name=l293 sig_type=std_logic lab=g2}
C {lab_pin.sym} 60 2680 0 0 {name=l294 sig_type=std_logic lab=g3}
C {sg13g2_pr/rppd.sym} 120 2650 0 0 {name=RG4 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 2620 0 0 {name=l295 sig_type=std_logic lab=g3}
C {lab_pin.sym} 120 2680 0 0 {name=l296 sig_type=std_logic lab=g4}
C {sg13g2_pr/rppd.sym} 180 2650 0 0 {name=RG5 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 2620 0 0 {name=l297 sig_type=std_logic lab=g4}
C {lab_pin.sym} 180 2680 0 0 {name=l298 sig_type=std_logic lab=g5}
C {sg13g2_pr/rppd.sym} 240 2650 0 0 {name=RG6 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 2620 0 0 {name=l299 sig_type=std_logic lab=g5}
C {lab_pin.sym} 240 2680 0 0 {name=l300 sig_type=std_logic lab=g6}
C {sg13g2_pr/rppd.sym} 300 2650 0 0 {name=RG7 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2620 0 0 {name=l301 sig_type=std_logic lab=g6}
C {lab_pin.sym} 300 2680 0 0 {name=l302 sig_type=std_logic lab=g7}
C {sg13g2_pr/rppd.sym} 360 2650 0 0 {name=RG8 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2620 0 0 {name=l303 sig_type=std_logic lab=g7}
C {lab_pin.sym} 360 2680 0 0 {name=l304 sig_type=std_logic lab=g8}
C {sg13g2_pr/rppd.sym} 420 2650 0 0 {name=RG9 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2620 0 0 {name=l305 sig_type=std_logic lab=g8}
C {lab_pin.sym} 420 2680 0 0 {name=l306 sig_type=std_logic lab=g9}
C {sg13g2_pr/rppd.sym} 480 2650 0 0 {name=RG10 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 2620 0 0 {name=l307 sig_type=std_logic lab=g9}
C {lab_pin.sym} 480 2680 0 0 {name=l308 sig_type=std_logic lab=g10}
C {sg13g2_pr/rppd.sym} 540 2650 0 0 {name=RG11 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 2620 0 0 {name=l309 sig_type=std_logic lab=g10}
C {lab_pin.sym} 540 2680 0 0 {name=l310 sig_type=std_logic lab=g11}
C {sg13g2_pr/rppd.sym} 600 2650 0 0 {name=RG12 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2620 0 0 {name=l311 sig_type=std_logic lab=g11}
C {lab_pin.sym} 600 2680 0 0 {name=l312 sig_type=std_logic lab=g12}
C {sg13g2_pr/rppd.sym} 660 2650 0 0 {name=RG13 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 2620 0 0 {name=l313 sig_type=std_logic lab=g12}
C {lab_pin.sym} 660 2680 0 0 {name=l314 sig_type=std_logic lab=g13}
C {sg13g2_pr/rppd.sym} 720 2650 0 0 {name=RG14 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2620 0 0 {name=l315 sig_type=std_logic lab=g13}
C {lab_pin.sym} 720 2680 0 0 {name=l316 sig_type=std_logic lab=g14}
C {sg13g2_pr/rppd.sym} 780 2650 0 0 {name=RG15 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2620 0 0 {name=l317 sig_type=std_logic lab=g14}
C {lab_pin.sym} 780 2680 0 0 {name=l318 sig_type=std_logic lab=g15}
C {sg13g2_pr/rppd.sym} 840 2650 0 0 {name=RG16 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2620 0 0 {name=l319 sig_type=std_logic lab=g15}
C {lab_pin.sym} 840 2680 0 0 {name=l320 sig_type=std_logic lab=g16}
C {sg13g2_pr/rppd.sym} 900 2650 0 0 {name=RG17 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2620 0 0 {name=l321 sig_type=std_logic lab=g16}
C {lab_pin.sym} 900 2680 0 0 {name=l322 sig_type=std_logic lab=g17}
C {sg13g2_pr/rppd.sym} 960 2650 0 0 {name=RG18 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2620 0 0 {name=l323 sig_type=std_logic lab=g17}
C {lab_pin.sym} 960 2680 0 0 {name=l324 sig_type=std_logic lab=g18}
C {sg13g2_pr/rppd.sym} 1020 2650 0 0 {name=RG19 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 2620 0 0 {name=l325 sig_type=std_logic lab=g18}
C {lab_pin.sym} 1020 2680 0 0 {name=l326 sig_type=std_logic lab=g19}
C {sg13g2_pr/rppd.sym} 1080 2650 0 0 {name=RG20 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 2620 0 0 {name=l327 sig_type=std_logic lab=g19}
C {lab_pin.sym} 1080 2680 0 0 {name=l328 sig_type=std_logic lab=g20}
C {sg13g2_pr/rppd.sym} 1140 2650 0 0 {name=RG21 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2620 0 0 {name=l329 sig_type=std_logic lab=g20}
C {lab_pin.sym} 1140 2680 0 0 {name=l330 sig_type=std_logic lab=g21}
C {sg13g2_pr/rppd.sym} 1200 2650 0 0 {name=RG22 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2620 0 0 {name=l331 sig_type=std_logic lab=g21}
C {lab_pin.sym} 1200 2680 0 0 {name=l332 sig_type=std_logic lab=g22}
C {sg13g2_pr/rppd.sym} 1260 2650 0 0 {name=RG23 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2620 0 0 {name=l333 sig_type=std_logic lab=g22}
C {lab_pin.sym} 1260 2680 0 0 {name=l334 sig_type=std_logic lab=g23}
C {sg13g2_pr/rppd.sym} 1320 2650 0 0 {name=RG24 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 2620 0 0 {name=l335 sig_type=std_logic lab=g23}
C {lab_pin.sym} 1320 2680 0 0 {name=l336 sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} -60 2790 0 0 {name=RG25 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 2760 0 0 {name=l337 sig_type=std_logic lab=gp}
C {lab_pin.sym} -60 2820 0 0 {name=l338 sig_type=std_logic lab=g25}
C {sg13g2_pr/rppd.sym} 0 2790 0 0 {name=RG26 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2760 0 0 {name=l339 sig_type=std_logic lab=g25}
C {lab_pin.sym} 0 2820 0 0 {name=l340 sig_type=std_logic lab=g26}
C {sg13g2_pr/rppd.sym} 60 2790 0 0 {name=RG27 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 2760 0 0 {name=l341 sig_type=std_logic lab=g26}
C {lab_pin.sym} 60 2820 0 0 {name=l342 sig_type=std_logic lab=g27}
C {sg13g2_pr/rppd.sym} 120 2790 0 0 {name=RG28 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 2760 0 0 {name=l343 sig_type=std_logic lab=g27}
C {lab_pin.sym} 120 2820 0 0 {name=l344 sig_type=std_logic lab=g28}
C {sg13g2_pr/rppd.sym} 180 2790 0 0 {name=RG29 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 2760 0 0 {name=l345 sig_type=std_logic lab=g28}
C {lab_pin.sym} 180 2820 0 0 {name=l346 sig_type=std_logic lab=g29}
C {sg13g2_pr/rppd.sym} 240 2790 0 0 {name=RG30 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 2760 0 0 {name=l347 sig_type=std_logic lab=g29}
C {lab_pin.sym} 240 2820 0 0 {name=l348 sig_type=std_logic lab=g30}
C {sg13g2_pr/rppd.sym} 300 2790 0 0 {name=RG31 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2760 0 0 {name=l349 sig_type=std_logic lab=g30}
C {lab_pin.sym} 300 2820 0 0 {name=l350 sig_type=std_logic lab=g31}
C {sg13g2_pr/rppd.sym} 360 2790 0 0 {name=RG32 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2760 0 0 {name=l351 sig_type=std_logic lab=g31}
C {lab_pin.sym} 360 2820 0 0 {name=l352 sig_type=std_logic lab=g32}
C {sg13g2_pr/rppd.sym} 420 2790 0 0 {name=RG33 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2760 0 0 {name=l353 sig_type=std_logic lab=g32}
C {lab_pin.sym} 420 2820 0 0 {name=l354 sig_type=std_logic lab=g33}
C {sg13g2_pr/rppd.sym} 480 2790 0 0 {name=RG34 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 2760 0 0 {name=l355 sig_type=std_logic lab=g33}
C {lab_pin.sym} 480 2820 0 0 {name=l356 sig_type=std_logic lab=g34}
C {sg13g2_pr/rppd.sym} 540 2790 0 0 {name=RG35 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 2760 0 0 {name=l357 sig_type=std_logic lab=g34}
C {lab_pin.sym} 540 2820 0 0 {name=l358 sig_type=std_logic lab=g35}
C {sg13g2_pr/rppd.sym} 600 2790 0 0 {name=RG36 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2760 0 0 {name=l359 sig_type=std_logic lab=g35}
C {lab_pin.sym} 600 2820 0 0 {name=l360 sig_type=std_logic lab=g36}
C {sg13g2_pr/rppd.sym} 660 2790 0 0 {name=RG37 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 2760 0 0 {name=l361 sig_type=std_logic lab=g36}
C {lab_pin.sym} 660 2820 0 0 {name=l362 sig_type=std_logic lab=g37}
C {sg13g2_pr/rppd.sym} 720 2790 0 0 {name=RG38 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2760 0 0 {name=l363 sig_type=std_logic lab=g37}
C {lab_pin.sym} 720 2820 0 0 {name=l364 sig_type=std_logic lab=g38}
C {sg13g2_pr/rppd.sym} 780 2790 0 0 {name=RG39 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2760 0 0 {name=l365 sig_type=std_logic lab=g38}
C {lab_pin.sym} 780 2820 0 0 {name=l366 sig_type=std_logic lab=g39}
C {sg13g2_pr/rppd.sym} 840 2790 0 0 {name=RG40 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2760 0 0 {name=l367 sig_type=std_logic lab=g39}
C {lab_pin.sym} 840 2820 0 0 {name=l368 sig_type=std_logic lab=g40}
C {sg13g2_pr/rppd.sym} 900 2790 0 0 {name=RG41 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2760 0 0 {name=l369 sig_type=std_logic lab=g40}
C {lab_pin.sym} 900 2820 0 0 {name=l370 sig_type=std_logic lab=g41}
C {sg13g2_pr/rppd.sym} 960 2790 0 0 {name=RG42 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2760 0 0 {name=l371 sig_type=std_logic lab=g41}
C {lab_pin.sym} 960 2820 0 0 {name=l372 sig_type=std_logic lab=g42}
C {sg13g2_pr/rppd.sym} 1020 2790 0 0 {name=RG43 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 2760 0 0 {name=l373 sig_type=std_logic lab=g42}
C {lab_pin.sym} 1020 2820 0 0 {name=l374 sig_type=std_logic lab=g43}
C {sg13g2_pr/rppd.sym} 1080 2790 0 0 {name=RG44 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 2760 0 0 {name=l375 sig_type=std_logic lab=g43}
C {lab_pin.sym} 1080 2820 0 0 {name=l376 sig_type=std_logic lab=g44}
C {sg13g2_pr/rppd.sym} 1140 2790 0 0 {name=RG45 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2760 0 0 {name=l377 sig_type=std_logic lab=g44}
C {lab_pin.sym} 1140 2820 0 0 {name=l378 sig_type=std_logic lab=g45}
C {sg13g2_pr/rppd.sym} 1200 2790 0 0 {name=RG46 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2760 0 0 {name=l379 sig_type=std_logic lab=g45}
C {lab_pin.sym} 1200 2820 0 0 {name=l380 sig_type=std_logic lab=g46}
C {sg13g2_pr/rppd.sym} 1260 2790 0 0 {name=RG47 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2760 0 0 {name=l381 sig_type=std_logic lab=g46}
C {lab_pin.sym} 1260 2820 0 0 {name=l382 sig_type=std_logic lab=g47}
C {sg13g2_pr/rppd.sym} 1320 2790 0 0 {name=RG48 w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 2760 0 0 {name=l383 sig_type=std_logic lab=g47}
C {lab_pin.sym} 1320 2820 0 0 {name=l384 sig_type=std_logic lab=tsw}
T {48 units of 41 kohm, 0.83 uA from vref: gp after 24 units (0.825 V)} -60 2950 0 0 0.25 0.25 {}
T {gp has its own string, since the replica's gate area couples the wake step of xr into gp, which must not reach vtap} -60 2975 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2290 0 0 {name=MSWS l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2260 0 1 {name=l385 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 2080 2290 0 0 {name=l386 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 2120 2320 0 1 {name=l387 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2120 2290 0 1 {name=l388 sig_type=std_logic lab=avss}
T {cuts both strings in power-down} 2290 2280 0 0 0.25 0.25 {}
T {local pMOS bias, pmode: a copy of pbias at the same current density, so that the range's pMOS copies and the self-test source hang 118 um2 of gate on pmode and not on pbias, whose wake they slowed by 40 ns} -60 -790 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MPM l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l900 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 -700 0 0 {name=l901 sig_type=std_logic lab=pmode}
C {lab_pin.sym} 20 -670 0 1 {name=l902 sig_type=std_logic lab=pmode}
C {lab_pin.sym} 20 -700 0 1 {name=l903 sig_type=std_logic lab=avdd}
T {diode, half a pbias unit: 1 uA sets 4u/2u at pbias's density} 190 -710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -590 0 0 {name=MNM l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -620 0 1 {name=l904 sig_type=std_logic lab=pmode}
C {lab_pin.sym} -20 -590 0 0 {name=l905 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -560 0 1 {name=l906 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 -590 0 1 {name=l907 sig_type=std_logic lab=avss}
T {half an nbias unit, 1 uA; its mismatch scales every pmode copy alike, and MRB against MIB1 cancels it in the trip} 190 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MPUM l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l908 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 -480 0 0 {name=l909 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 20 -450 0 1 {name=l910 sig_type=std_logic lab=pmode}
C {lab_pin.sym} 20 -480 0 1 {name=l911 sig_type=std_logic lab=avdd}
T {holds pmode at avdd in power-down} 190 -490 0 0 0.25 0.25 {}
