v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ia_p}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=ia_n}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=ib_p}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=ib_n}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=vref}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=vc0}
C {opin.sym} -600 -220 0 0 {name=p7 lab=vc_hi}
C {opin.sym} -600 -190 0 0 {name=p8 lab=vc_lo}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=nbias}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=pbias}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=pd_hv}
C {ipin.sym} -600 -70 0 0 {name=p12 lab=pd_hv_b}
C {iopin.sym} -600 -40 0 0 {name=p13 lab=avdd}
C {iopin.sym} -600 -10 0 0 {name=p14 lab=avss}
T {pre-bias replica, xr = gp + Vsg(MPR) near 1.35 V} -60 -390 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MR0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {half a pbias unit, 1 uA through the replica} 190 -310 0 0 0.25 0.25 {}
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
T {gp floats to vref in power-down, so every MP stays off} 190 130 0 0 0.25 0.25 {}
T {class-AB diodes, X nodes mid-rail, rectified currents mirrored} 1240 -390 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -300 0 0 {name=MNA1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l21 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1280 -300 0 0 {name=l22 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1320 -270 0 1 {name=l23 sig_type=std_logic lab=ia_p}
C {lab_pin.sym} 1320 -300 0 1 {name=l24 sig_type=std_logic lab=avss}
T {13 uA peak, X stays above 0.78 V} 1490 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -190 0 0 {name=MPA1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -220 0 1 {name=l25 sig_type=std_logic lab=ia_p}
C {lab_pin.sym} 1280 -190 0 0 {name=l26 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1320 -160 0 1 {name=l27 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1320 -190 0 1 {name=l28 sig_type=std_logic lab=ia_p}
T {13 uA peak, well on X to match MPR} 1490 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -80 0 0 {name=MNA2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -110 0 1 {name=l29 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1280 -80 0 0 {name=l30 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1320 -50 0 1 {name=l31 sig_type=std_logic lab=ia_n}
C {lab_pin.sym} 1320 -80 0 1 {name=l32 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 30 0 0 {name=MPA2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 0 0 1 {name=l33 sig_type=std_logic lab=ia_n}
C {lab_pin.sym} 1280 30 0 0 {name=l34 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1320 60 0 1 {name=l35 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1320 30 0 1 {name=l36 sig_type=std_logic lab=ia_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 140 0 0 {name=MNB1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 110 0 1 {name=l37 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1280 140 0 0 {name=l38 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1320 170 0 1 {name=l39 sig_type=std_logic lab=ib_p}
C {lab_pin.sym} 1320 140 0 1 {name=l40 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 250 0 0 {name=MPB1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=l41 sig_type=std_logic lab=ib_p}
C {lab_pin.sym} 1280 250 0 0 {name=l42 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1320 280 0 1 {name=l43 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 250 0 1 {name=l44 sig_type=std_logic lab=ib_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 360 0 0 {name=MNB2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 1 {name=l45 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1280 360 0 0 {name=l46 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1320 390 0 1 {name=l47 sig_type=std_logic lab=ib_n}
C {lab_pin.sym} 1320 360 0 1 {name=l48 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 470 0 0 {name=MPB2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 440 0 1 {name=l49 sig_type=std_logic lab=ib_n}
C {lab_pin.sym} 1280 470 0 0 {name=l50 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1320 500 0 1 {name=l51 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 470 0 1 {name=l52 sig_type=std_logic lab=ib_n}
T {stage A: MPA passes positive link current into dn, MNA returns the other half-wave from avdd} 1240 580 0 0 0.25 0.25 {}
T {stage B: MNB draws negative link current out of dp, MPB returns the other half-wave to avss} 1240 605 0 0 0.25 0.25 {}
T {a drain on vc_hi itself would need X below 0.45 V, too low for the gate of MP at slow_cold} 1240 630 0 0 0.25 0.25 {}
T {output mirrors, I0 + |Io| up to 21 uA} 2540 -390 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -300 0 0 {name=MDN l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l53 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2580 -300 0 0 {name=l54 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2620 -270 0 1 {name=l55 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2620 -300 0 1 {name=l56 sig_type=std_logic lab=avss}
T {Vdsat under 0.3 V, vc_hi goes down to 0.45 V} 2790 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -190 0 0 {name=MHI l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -220 0 1 {name=l57 sig_type=std_logic lab=vc_hi}
C {lab_pin.sym} 2580 -190 0 0 {name=l58 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2620 -160 0 1 {name=l59 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2620 -190 0 1 {name=l60 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -80 0 0 {name=MDP l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -110 0 1 {name=l61 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2580 -80 0 0 {name=l62 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2620 -50 0 1 {name=l63 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2620 -80 0 1 {name=l64 sig_type=std_logic lab=avdd}
T {weak pMOS, vc_lo goes up to 2.35 V} 2790 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 30 0 0 {name=MLO l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 0 0 1 {name=l65 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2580 30 0 0 {name=l66 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2620 60 0 1 {name=l67 sig_type=std_logic lab=vc_lo}
C {lab_pin.sym} 2620 30 0 1 {name=l68 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 140 0 0 {name=MPDD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 110 0 1 {name=l69 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2580 140 0 0 {name=l70 sig_type=std_logic lab=pd_hv}
C {lab_pin.sym} 2620 170 0 1 {name=l71 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2620 140 0 1 {name=l72 sig_type=std_logic lab=avss}
T {power-down pulls} 2790 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 250 0 0 {name=MPUD l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 220 0 1 {name=l73 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2580 250 0 0 {name=l74 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 2620 280 0 1 {name=l75 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2620 250 0 1 {name=l76 sig_type=std_logic lab=avdd}
C {sg13g2_pr/rppd.sym} 2540 420 0 0 {name=RVH1 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2540 390 0 0 {name=l77 sig_type=std_logic lab=vc0}
C {lab_pin.sym} 2540 450 0 0 {name=l78 sig_type=std_logic lab=vc_hi_1}
C {sg13g2_pr/rppd.sym} 2600 420 0 0 {name=RVH2 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 390 0 0 {name=l79 sig_type=std_logic lab=vc_hi_1}
C {lab_pin.sym} 2600 450 0 0 {name=l80 sig_type=std_logic lab=vc_hi_2}
C {sg13g2_pr/rppd.sym} 2660 420 0 0 {name=RVH3 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2660 390 0 0 {name=l81 sig_type=std_logic lab=vc_hi_2}
C {lab_pin.sym} 2660 450 0 0 {name=l82 sig_type=std_logic lab=vc_hi_3}
C {sg13g2_pr/rppd.sym} 2720 420 0 0 {name=RVH4 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 390 0 0 {name=l83 sig_type=std_logic lab=vc_hi_3}
C {lab_pin.sym} 2720 450 0 0 {name=l84 sig_type=std_logic lab=vc_hi_4}
C {sg13g2_pr/rppd.sym} 2780 420 0 0 {name=RVH5 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2780 390 0 0 {name=l85 sig_type=std_logic lab=vc_hi_4}
C {lab_pin.sym} 2780 450 0 0 {name=l86 sig_type=std_logic lab=vc_hi_5}
C {sg13g2_pr/rppd.sym} 2840 420 0 0 {name=RVH6 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2840 390 0 0 {name=l87 sig_type=std_logic lab=vc_hi_5}
C {lab_pin.sym} 2840 450 0 0 {name=l88 sig_type=std_logic lab=vc_hi_6}
C {sg13g2_pr/rppd.sym} 2900 420 0 0 {name=RVH7 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 390 0 0 {name=l89 sig_type=std_logic lab=vc_hi_6}
C {lab_pin.sym} 2900 450 0 0 {name=l90 sig_type=std_logic lab=vc_hi_7}
C {sg13g2_pr/rppd.sym} 2960 420 0 0 {name=RVH8 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2960 390 0 0 {name=l91 sig_type=std_logic lab=vc_hi_7}
C {lab_pin.sym} 2960 450 0 0 {name=l92 sig_type=std_logic lab=vc_hi}
C {sg13g2_pr/rppd.sym} 2540 550 0 0 {name=RVL1 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2540 520 0 0 {name=l139 sig_type=std_logic lab=vc0}
C {lab_pin.sym} 2540 580 0 0 {name=l140 sig_type=std_logic lab=vc_lo_1}
C {sg13g2_pr/rppd.sym} 2600 550 0 0 {name=RVL2 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 520 0 0 {name=l141 sig_type=std_logic lab=vc_lo_1}
C {lab_pin.sym} 2600 580 0 0 {name=l142 sig_type=std_logic lab=vc_lo_2}
C {sg13g2_pr/rppd.sym} 2660 550 0 0 {name=RVL3 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2660 520 0 0 {name=l143 sig_type=std_logic lab=vc_lo_2}
C {lab_pin.sym} 2660 580 0 0 {name=l144 sig_type=std_logic lab=vc_lo_3}
C {sg13g2_pr/rppd.sym} 2720 550 0 0 {name=RVL4 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 520 0 0 {name=l145 sig_type=std_logic lab=vc_lo_3}
C {lab_pin.sym} 2720 580 0 0 {name=l146 sig_type=std_logic lab=vc_lo_4}
C {sg13g2_pr/rppd.sym} 2780 550 0 0 {name=RVL5 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2780 520 0 0 {name=l147 sig_type=std_logic lab=vc_lo_4}
C {lab_pin.sym} 2780 580 0 0 {name=l148 sig_type=std_logic lab=vc_lo_5}
C {sg13g2_pr/rppd.sym} 2840 550 0 0 {name=RVL6 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2840 520 0 0 {name=l149 sig_type=std_logic lab=vc_lo_5}
C {lab_pin.sym} 2840 580 0 0 {name=l150 sig_type=std_logic lab=vc_lo_6}
C {sg13g2_pr/rppd.sym} 2900 550 0 0 {name=RVL7 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 520 0 0 {name=l151 sig_type=std_logic lab=vc_lo_6}
C {lab_pin.sym} 2900 580 0 0 {name=l152 sig_type=std_logic lab=vc_lo_7}
C {sg13g2_pr/rppd.sym} 2960 550 0 0 {name=RVL8 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2960 520 0 0 {name=l153 sig_type=std_logic lab=vc_lo_7}
C {lab_pin.sym} 2960 580 0 0 {name=l154 sig_type=std_logic lab=vc_lo}
T {Rv = 8 units of 1.25 kohm, the Rdeg unit: count = 16 x 0.9375 / (k x 0.804), with the window on vw and its k near 2.3} 2540 610 0 0 0.25 0.25 {}
T {I0 = 0.804 (vref - vtap)/Rdeg from a copy of the FDTA core} -60 810 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MIB1 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l201 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 900 0 0 {name=l202 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 930 0 1 {name=l203 sig_type=std_logic lab=xi1}
C {lab_pin.sym} 20 900 0 1 {name=l204 sig_type=std_logic lab=avdd}
T {FDTA followers, 4 uA} 190 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1010 0 0 {name=MIB2 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 980 0 1 {name=l205 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1010 0 0 {name=l206 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 1040 0 1 {name=l207 sig_type=std_logic lab=xi2}
C {lab_pin.sym} 20 1010 0 1 {name=l208 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=MI1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l209 sig_type=std_logic lab=xi1}
C {lab_pin.sym} -20 1120 0 0 {name=l210 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 1150 0 1 {name=l211 sig_type=std_logic lab=si1}
C {lab_pin.sym} 20 1120 0 1 {name=l212 sig_type=std_logic lab=avss}
T {FDTA input devices, so I0 carries the same 0.804 gain} 190 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1230 0 0 {name=MI2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1200 0 1 {name=l213 sig_type=std_logic lab=xi2}
C {lab_pin.sym} -20 1230 0 0 {name=l214 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 20 1260 0 1 {name=l215 sig_type=std_logic lab=si2}
C {lab_pin.sym} 20 1230 0 1 {name=l216 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1340 0 0 {name=MI3A l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l217 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1340 0 0 {name=l218 sig_type=std_logic lab=xi1}
C {lab_pin.sym} 20 1370 0 1 {name=l219 sig_type=std_logic lab=si1}
C {lab_pin.sym} 20 1340 0 1 {name=l220 sig_type=std_logic lab=avdd}
T {side 1 has no sink, so MI3A carries I0 - 4 uA} 190 1330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1450 0 0 {name=MI3B l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1420 0 1 {name=l221 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1450 0 0 {name=l222 sig_type=std_logic lab=xi2}
C {lab_pin.sym} 20 1480 0 1 {name=l223 sig_type=std_logic lab=si2}
C {lab_pin.sym} 20 1450 0 1 {name=l224 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MIS l=2u w=28u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l225 sig_type=std_logic lab=si2}
C {lab_pin.sym} -20 1560 0 0 {name=l226 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 1590 0 1 {name=l227 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 1560 0 1 {name=l228 sig_type=std_logic lab=avss}
T {7 nbias units keep MI3B near 3 uA} 190 1550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1670 0 0 {name=MIPU1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1640 0 1 {name=l229 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1670 0 0 {name=l230 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 20 1700 0 1 {name=l231 sig_type=std_logic lab=xi1}
C {lab_pin.sym} 20 1670 0 1 {name=l232 sig_type=std_logic lab=avdd}
T {power-down pull-ups} 190 1660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1780 0 0 {name=MIPU2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=l233 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1780 0 0 {name=l234 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 20 1810 0 1 {name=l235 sig_type=std_logic lab=xi2}
C {lab_pin.sym} 20 1780 0 1 {name=l236 sig_type=std_logic lab=avdd}
C {sg13g2_pr/rppd.sym} -60 1930 0 0 {name=RI1 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 1900 0 0 {name=l237 sig_type=std_logic lab=si1}
C {lab_pin.sym} -60 1960 0 0 {name=l238 sig_type=std_logic lab=ri_1}
C {sg13g2_pr/rppd.sym} 10 1930 0 0 {name=RI2 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 10 1900 0 0 {name=l239 sig_type=std_logic lab=ri_1}
C {lab_pin.sym} 10 1960 0 0 {name=l240 sig_type=std_logic lab=ri_2}
C {sg13g2_pr/rppd.sym} 80 1930 0 0 {name=RI3 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 1900 0 0 {name=l241 sig_type=std_logic lab=ri_2}
C {lab_pin.sym} 80 1960 0 0 {name=l242 sig_type=std_logic lab=ri_3}
C {sg13g2_pr/rppd.sym} 150 1930 0 0 {name=RI4 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 1900 0 0 {name=l243 sig_type=std_logic lab=ri_3}
C {lab_pin.sym} 150 1960 0 0 {name=l244 sig_type=std_logic lab=ri_4}
C {sg13g2_pr/rppd.sym} 220 1930 0 0 {name=RI5 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 1900 0 0 {name=l245 sig_type=std_logic lab=ri_4}
C {lab_pin.sym} 220 1960 0 0 {name=l246 sig_type=std_logic lab=ri_5}
C {sg13g2_pr/rppd.sym} 290 1930 0 0 {name=RI6 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 290 1900 0 0 {name=l247 sig_type=std_logic lab=ri_5}
C {lab_pin.sym} 290 1960 0 0 {name=l248 sig_type=std_logic lab=ri_6}
C {sg13g2_pr/rppd.sym} 360 1930 0 0 {name=RI7 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1900 0 0 {name=l249 sig_type=std_logic lab=ri_6}
C {lab_pin.sym} 360 1960 0 0 {name=l250 sig_type=std_logic lab=ri_7}
C {sg13g2_pr/rppd.sym} 430 1930 0 0 {name=RI8 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 430 1900 0 0 {name=l251 sig_type=std_logic lab=ri_7}
C {lab_pin.sym} 430 1960 0 0 {name=l252 sig_type=std_logic lab=ri_8}
C {sg13g2_pr/rppd.sym} 500 1930 0 0 {name=RI9 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1900 0 0 {name=l253 sig_type=std_logic lab=ri_8}
C {lab_pin.sym} 500 1960 0 0 {name=l254 sig_type=std_logic lab=ri_9}
C {sg13g2_pr/rppd.sym} 570 1930 0 0 {name=RI10 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 570 1900 0 0 {name=l255 sig_type=std_logic lab=ri_9}
C {lab_pin.sym} 570 1960 0 0 {name=l256 sig_type=std_logic lab=ri_10}
C {sg13g2_pr/rppd.sym} 640 1930 0 0 {name=RI11 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1900 0 0 {name=l257 sig_type=std_logic lab=ri_10}
C {lab_pin.sym} 640 1960 0 0 {name=l258 sig_type=std_logic lab=ri_11}
C {sg13g2_pr/rppd.sym} 710 1930 0 0 {name=RI12 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 710 1900 0 0 {name=l259 sig_type=std_logic lab=ri_11}
C {lab_pin.sym} 710 1960 0 0 {name=l260 sig_type=std_logic lab=ri_12}
C {sg13g2_pr/rppd.sym} 780 1930 0 0 {name=RI13 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1900 0 0 {name=l261 sig_type=std_logic lab=ri_12}
C {lab_pin.sym} 780 1960 0 0 {name=l262 sig_type=std_logic lab=ri_13}
C {sg13g2_pr/rppd.sym} 850 1930 0 0 {name=RI14 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 1900 0 0 {name=l263 sig_type=std_logic lab=ri_13}
C {lab_pin.sym} 850 1960 0 0 {name=l264 sig_type=std_logic lab=ri_14}
C {sg13g2_pr/rppd.sym} 920 1930 0 0 {name=RI15 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 1900 0 0 {name=l265 sig_type=std_logic lab=ri_14}
C {lab_pin.sym} 920 1960 0 0 {name=l266 sig_type=std_logic lab=ri_15}
C {sg13g2_pr/rppd.sym} 990 1930 0 0 {name=RI16 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 990 1900 0 0 {name=l267 sig_type=std_logic lab=ri_15}
C {lab_pin.sym} 990 1960 0 0 {name=l268 sig_type=std_logic lab=si2}
T {Rdeg of the FDTA, 16 units} -60 1980 0 0 0.25 0.25 {}
T {I0 into dn and out of dp} 1240 810 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 900 0 0 {name=MI0H l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l269 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1280 900 0 0 {name=l270 sig_type=std_logic lab=xi1}
C {lab_pin.sym} 1320 930 0 1 {name=l271 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1320 900 0 1 {name=l272 sig_type=std_logic lab=avdd}
T {copies of MI3A} 1490 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1010 0 0 {name=MI0L l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 980 0 1 {name=l273 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1280 1010 0 0 {name=l274 sig_type=std_logic lab=xi1}
C {lab_pin.sym} 1320 1040 0 1 {name=l275 sig_type=std_logic lab=di}
C {lab_pin.sym} 1320 1010 0 1 {name=l276 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1120 0 0 {name=MIBH l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1090 0 1 {name=l277 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1280 1120 0 0 {name=l278 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1320 1150 0 1 {name=l279 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1320 1120 0 1 {name=l280 sig_type=std_logic lab=avdd}
T {copies of MIB1 restore the 4 uA} 1490 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1230 0 0 {name=MIBL l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1200 0 1 {name=l281 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1280 1230 0 0 {name=l282 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1320 1260 0 1 {name=l283 sig_type=std_logic lab=di}
C {lab_pin.sym} 1320 1230 0 1 {name=l284 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1340 0 0 {name=MDI l=8u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1310 0 1 {name=l285 sig_type=std_logic lab=di}
C {lab_pin.sym} 1280 1340 0 0 {name=l286 sig_type=std_logic lab=di}
C {lab_pin.sym} 1320 1370 0 1 {name=l287 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 1340 0 1 {name=l288 sig_type=std_logic lab=avss}
T {constant I0, long L against the 1.7 V Vds step to dp} 1490 1330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1450 0 0 {name=MSI l=8u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1420 0 1 {name=l289 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1280 1450 0 0 {name=l290 sig_type=std_logic lab=di}
C {lab_pin.sym} 1320 1480 0 1 {name=l291 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 1450 0 1 {name=l292 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1560 0 0 {name=MPDI l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1530 0 1 {name=l293 sig_type=std_logic lab=di}
C {lab_pin.sym} 1280 1560 0 0 {name=l294 sig_type=std_logic lab=pd_hv}
C {lab_pin.sym} 1320 1590 0 1 {name=l295 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 1560 0 1 {name=l296 sig_type=std_logic lab=avss}
T {power-down pull-down} 1490 1550 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -60 2150 0 0 {name=RS1 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 2120 0 0 {name=l297 sig_type=std_logic lab=vref}
C {lab_pin.sym} -60 2180 0 0 {name=l298 sig_type=std_logic lab=t1}
C {sg13g2_pr/rppd.sym} 0 2150 0 0 {name=RS2 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2120 0 0 {name=l299 sig_type=std_logic lab=t1}
C {lab_pin.sym} 0 2180 0 0 {name=l300 sig_type=std_logic lab=t2}
C {sg13g2_pr/rppd.sym} 60 2150 0 0 {name=RS3 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 2120 0 0 {name=l301 sig_type=std_logic lab=t2}
C {lab_pin.sym} 60 2180 0 0 {name=l302 sig_type=std_logic lab=vtap}
C {sg13g2_pr/rppd.sym} 120 2150 0 0 {name=RS4 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 2120 0 0 {name=l303 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 120 2180 0 0 {name=l304 sig_type=std_logic lab=t4}
C {sg13g2_pr/rppd.sym} 180 2150 0 0 {name=RS5 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 2120 0 0 {name=l305 sig_type=std_logic lab=t4}
C {lab_pin.sym} 180 2180 0 0 {name=l306 sig_type=std_logic lab=t5}
C {sg13g2_pr/rppd.sym} 240 2150 0 0 {name=RS6 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 2120 0 0 {name=l307 sig_type=std_logic lab=t5}
C {lab_pin.sym} 240 2180 0 0 {name=l308 sig_type=std_logic lab=t6}
C {sg13g2_pr/rppd.sym} 300 2150 0 0 {name=RS7 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2120 0 0 {name=l309 sig_type=std_logic lab=t6}
C {lab_pin.sym} 300 2180 0 0 {name=l310 sig_type=std_logic lab=t7}
C {sg13g2_pr/rppd.sym} 360 2150 0 0 {name=RS8 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2120 0 0 {name=l311 sig_type=std_logic lab=t7}
C {lab_pin.sym} 360 2180 0 0 {name=l312 sig_type=std_logic lab=t8}
C {sg13g2_pr/rppd.sym} 420 2150 0 0 {name=RS9 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2120 0 0 {name=l313 sig_type=std_logic lab=t8}
C {lab_pin.sym} 420 2180 0 0 {name=l314 sig_type=std_logic lab=t9}
C {sg13g2_pr/rppd.sym} 480 2150 0 0 {name=RS10 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 2120 0 0 {name=l315 sig_type=std_logic lab=t9}
C {lab_pin.sym} 480 2180 0 0 {name=l316 sig_type=std_logic lab=t10}
C {sg13g2_pr/rppd.sym} 540 2150 0 0 {name=RS11 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 2120 0 0 {name=l317 sig_type=std_logic lab=t10}
C {lab_pin.sym} 540 2180 0 0 {name=l318 sig_type=std_logic lab=t11}
C {sg13g2_pr/rppd.sym} 600 2150 0 0 {name=RS12 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2120 0 0 {name=l319 sig_type=std_logic lab=t11}
C {lab_pin.sym} 600 2180 0 0 {name=l320 sig_type=std_logic lab=t12}
C {sg13g2_pr/rppd.sym} 660 2150 0 0 {name=RS13 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 2120 0 0 {name=l321 sig_type=std_logic lab=t12}
C {lab_pin.sym} 660 2180 0 0 {name=l322 sig_type=std_logic lab=t13}
C {sg13g2_pr/rppd.sym} 720 2150 0 0 {name=RS14 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2120 0 0 {name=l323 sig_type=std_logic lab=t13}
C {lab_pin.sym} 720 2180 0 0 {name=l324 sig_type=std_logic lab=t14}
C {sg13g2_pr/rppd.sym} 780 2150 0 0 {name=RS15 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2120 0 0 {name=l325 sig_type=std_logic lab=t14}
C {lab_pin.sym} 780 2180 0 0 {name=l326 sig_type=std_logic lab=t15}
C {sg13g2_pr/rppd.sym} 840 2150 0 0 {name=RS16 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2120 0 0 {name=l327 sig_type=std_logic lab=t15}
C {lab_pin.sym} 840 2180 0 0 {name=l328 sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} 900 2150 0 0 {name=RS17 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2120 0 0 {name=l329 sig_type=std_logic lab=gp}
C {lab_pin.sym} 900 2180 0 0 {name=l330 sig_type=std_logic lab=t17}
C {sg13g2_pr/rppd.sym} 960 2150 0 0 {name=RS18 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2120 0 0 {name=l331 sig_type=std_logic lab=t17}
C {lab_pin.sym} 960 2180 0 0 {name=l332 sig_type=std_logic lab=t18}
C {sg13g2_pr/rppd.sym} 1020 2150 0 0 {name=RS19 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 2120 0 0 {name=l333 sig_type=std_logic lab=t18}
C {lab_pin.sym} 1020 2180 0 0 {name=l334 sig_type=std_logic lab=t19}
C {sg13g2_pr/rppd.sym} 1080 2150 0 0 {name=RS20 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 2120 0 0 {name=l335 sig_type=std_logic lab=t19}
C {lab_pin.sym} 1080 2180 0 0 {name=l336 sig_type=std_logic lab=t20}
C {sg13g2_pr/rppd.sym} 1140 2150 0 0 {name=RS21 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2120 0 0 {name=l337 sig_type=std_logic lab=t20}
C {lab_pin.sym} 1140 2180 0 0 {name=l338 sig_type=std_logic lab=t21}
C {sg13g2_pr/rppd.sym} 1200 2150 0 0 {name=RS22 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2120 0 0 {name=l339 sig_type=std_logic lab=t21}
C {lab_pin.sym} 1200 2180 0 0 {name=l340 sig_type=std_logic lab=t22}
C {sg13g2_pr/rppd.sym} 1260 2150 0 0 {name=RS23 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2120 0 0 {name=l341 sig_type=std_logic lab=t22}
C {lab_pin.sym} 1260 2180 0 0 {name=l342 sig_type=std_logic lab=t23}
C {sg13g2_pr/rppd.sym} 1320 2150 0 0 {name=RS24 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 2120 0 0 {name=l343 sig_type=std_logic lab=t23}
C {lab_pin.sym} 1320 2180 0 0 {name=l344 sig_type=std_logic lab=t24}
C {sg13g2_pr/rppd.sym} 1380 2150 0 0 {name=RS25 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 2120 0 0 {name=l345 sig_type=std_logic lab=t24}
C {lab_pin.sym} 1380 2180 0 0 {name=l346 sig_type=std_logic lab=t25}
C {sg13g2_pr/rppd.sym} 1440 2150 0 0 {name=RS26 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 2120 0 0 {name=l347 sig_type=std_logic lab=t25}
C {lab_pin.sym} 1440 2180 0 0 {name=l348 sig_type=std_logic lab=t26}
C {sg13g2_pr/rppd.sym} 1500 2150 0 0 {name=RS27 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2120 0 0 {name=l349 sig_type=std_logic lab=t26}
C {lab_pin.sym} 1500 2180 0 0 {name=l350 sig_type=std_logic lab=t27}
C {sg13g2_pr/rppd.sym} 1560 2150 0 0 {name=RS28 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2120 0 0 {name=l351 sig_type=std_logic lab=t27}
C {lab_pin.sym} 1560 2180 0 0 {name=l352 sig_type=std_logic lab=t28}
C {sg13g2_pr/rppd.sym} 1620 2150 0 0 {name=RS29 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 2120 0 0 {name=l353 sig_type=std_logic lab=t28}
C {lab_pin.sym} 1620 2180 0 0 {name=l354 sig_type=std_logic lab=t29}
C {sg13g2_pr/rppd.sym} 1680 2150 0 0 {name=RS30 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2120 0 0 {name=l355 sig_type=std_logic lab=t29}
C {lab_pin.sym} 1680 2180 0 0 {name=l356 sig_type=std_logic lab=t30}
C {sg13g2_pr/rppd.sym} 1740 2150 0 0 {name=RS31 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 2120 0 0 {name=l357 sig_type=std_logic lab=t30}
C {lab_pin.sym} 1740 2180 0 0 {name=l358 sig_type=std_logic lab=t31}
C {sg13g2_pr/rppd.sym} 1800 2150 0 0 {name=RS32 w=1e-6 l=40e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2120 0 0 {name=l359 sig_type=std_logic lab=t31}
C {lab_pin.sym} 1800 2180 0 0 {name=l360 sig_type=std_logic lab=tsw}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2150 0 0 {name=MSW l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2120 0 1 {name=l361 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 1900 2150 0 0 {name=l362 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 1940 2180 0 1 {name=l363 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1940 2150 0 1 {name=l364 sig_type=std_logic lab=avss}
T {cuts the string in power-down} 2110 2140 0 0 0.25 0.25 {}
T {32 units of 10.3 kohm, 5 uA from vref: vtap after 3 units (vref - 0.155 V), gp after 16 units (0.825 V)} -60 2200 0 0 0.25 0.25 {}
T {3/32 rather than 0.16/1.65 takes up the standby and mirror errors of the I0 path} -60 2225 0 0 0.25 0.25 {}
