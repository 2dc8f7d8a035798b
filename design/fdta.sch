v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=v1d}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=v2d}
C {opin.sym} -600 -340 0 0 {name=p3 lab=ia_p}
C {opin.sym} -600 -310 0 0 {name=p4 lab=ia_n}
C {opin.sym} -600 -280 0 0 {name=p5 lab=ib_p}
C {opin.sym} -600 -250 0 0 {name=p6 lab=ib_n}
C {opin.sym} -600 -220 0 0 {name=p7 lab=ic_p}
C {opin.sym} -600 -190 0 0 {name=p8 lab=ic_n}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=nbias}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=pbias}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=pd_hv}
C {ipin.sym} -600 -70 0 0 {name=p12 lab=pd_hv_b}
C {iopin.sym} -600 -40 0 0 {name=p13 lab=avdd}
C {iopin.sym} -600 -10 0 0 {name=p14 lab=avss}
T {flipped-follower pair, Io = 0.804 (v1d - v2d)/Rdeg} -60 -390 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MB1 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {two pbias units, 4 uA: follower gm sets the local loop speed} 190 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -190 0 0 {name=MB2 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 1 {name=l5 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 -190 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -160 0 1 {name=l7 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 -190 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=M1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l9 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 -80 0 0 {name=l10 sig_type=std_logic lab=v1d}
C {lab_pin.sym} 20 -50 0 1 {name=l11 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 -80 0 1 {name=l12 sig_type=std_logic lab=avss}
T {weak inversion at 4 uA keeps Vgs and the tail drop low, 1.1 mV sigma} 190 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 30 0 0 {name=M2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l13 sig_type=std_logic lab=x2}
C {lab_pin.sym} -20 30 0 0 {name=l14 sig_type=std_logic lab=v2d}
C {lab_pin.sym} 20 60 0 1 {name=l15 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=M3A l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l17 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 140 0 0 {name=l18 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 140 0 1 {name=l20 sig_type=std_logic lab=avdd}
T {closes the local loop, 4 to 32 uA at Vsg near 1 V} 190 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=M3B l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l21 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 250 0 0 {name=l22 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 280 0 1 {name=l23 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 250 0 1 {name=l24 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=MT l=2u w=88u ng=22 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 360 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 390 0 1 {name=l27 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 360 0 1 {name=l28 sig_type=std_logic lab=avss}
T {22 nbias units, 44 uA: each half keeps 4 uA at the 14 uA peak of Io (ff, res bcs)} 190 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 470 0 0 {name=MPU1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 440 0 1 {name=l29 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 470 0 0 {name=l30 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 20 500 0 1 {name=l31 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 470 0 1 {name=l32 sig_type=std_logic lab=avdd}
T {power-down pull-ups turn M3 and every copy off} 190 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 580 0 0 {name=MPU2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l33 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 580 0 0 {name=l34 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 20 610 0 1 {name=l35 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 580 0 1 {name=l36 sig_type=std_logic lab=avdd}
C {sg13g2_pr/rppd.sym} -60 730 0 0 {name=RD1 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 700 0 0 {name=l37 sig_type=std_logic lab=s1}
C {lab_pin.sym} -60 760 0 0 {name=l38 sig_type=std_logic lab=r1_1}
C {sg13g2_pr/rppd.sym} 10 730 0 0 {name=RD2 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 10 700 0 0 {name=l39 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 10 760 0 0 {name=l40 sig_type=std_logic lab=r1_2}
C {sg13g2_pr/rppd.sym} 80 730 0 0 {name=RD3 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 700 0 0 {name=l41 sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 80 760 0 0 {name=l42 sig_type=std_logic lab=r1_3}
C {sg13g2_pr/rppd.sym} 150 730 0 0 {name=RD4 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 700 0 0 {name=l43 sig_type=std_logic lab=r1_3}
C {lab_pin.sym} 150 760 0 0 {name=l44 sig_type=std_logic lab=r1_4}
C {sg13g2_pr/rppd.sym} 220 730 0 0 {name=RD5 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 700 0 0 {name=l45 sig_type=std_logic lab=r1_4}
C {lab_pin.sym} 220 760 0 0 {name=l46 sig_type=std_logic lab=r1_5}
C {sg13g2_pr/rppd.sym} 290 730 0 0 {name=RD6 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 290 700 0 0 {name=l47 sig_type=std_logic lab=r1_5}
C {lab_pin.sym} 290 760 0 0 {name=l48 sig_type=std_logic lab=r1_6}
C {sg13g2_pr/rppd.sym} 360 730 0 0 {name=RD7 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 700 0 0 {name=l49 sig_type=std_logic lab=r1_6}
C {lab_pin.sym} 360 760 0 0 {name=l50 sig_type=std_logic lab=r1_7}
C {sg13g2_pr/rppd.sym} 430 730 0 0 {name=RD8 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 430 700 0 0 {name=l51 sig_type=std_logic lab=r1_7}
C {lab_pin.sym} 430 760 0 0 {name=l52 sig_type=std_logic lab=tail}
C {sg13g2_pr/rppd.sym} 500 730 0 0 {name=RD9 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 700 0 0 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 760 0 0 {name=l54 sig_type=std_logic lab=r2_1}
C {sg13g2_pr/rppd.sym} 570 730 0 0 {name=RD10 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 570 700 0 0 {name=l55 sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 570 760 0 0 {name=l56 sig_type=std_logic lab=r2_2}
C {sg13g2_pr/rppd.sym} 640 730 0 0 {name=RD11 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 700 0 0 {name=l57 sig_type=std_logic lab=r2_2}
C {lab_pin.sym} 640 760 0 0 {name=l58 sig_type=std_logic lab=r2_3}
C {sg13g2_pr/rppd.sym} 710 730 0 0 {name=RD12 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 710 700 0 0 {name=l59 sig_type=std_logic lab=r2_3}
C {lab_pin.sym} 710 760 0 0 {name=l60 sig_type=std_logic lab=r2_4}
C {sg13g2_pr/rppd.sym} 780 730 0 0 {name=RD13 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 700 0 0 {name=l61 sig_type=std_logic lab=r2_4}
C {lab_pin.sym} 780 760 0 0 {name=l62 sig_type=std_logic lab=r2_5}
C {sg13g2_pr/rppd.sym} 850 730 0 0 {name=RD14 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 700 0 0 {name=l63 sig_type=std_logic lab=r2_5}
C {lab_pin.sym} 850 760 0 0 {name=l64 sig_type=std_logic lab=r2_6}
C {sg13g2_pr/rppd.sym} 920 730 0 0 {name=RD15 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 700 0 0 {name=l65 sig_type=std_logic lab=r2_6}
C {lab_pin.sym} 920 760 0 0 {name=l66 sig_type=std_logic lab=r2_7}
C {sg13g2_pr/rppd.sym} 990 730 0 0 {name=RD16 w=2e-6 l=9.4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 990 700 0 0 {name=l67 sig_type=std_logic lab=r2_7}
C {lab_pin.sym} 990 760 0 0 {name=l68 sig_type=std_logic lab=s2}
T {Rdeg = 16 units of 1.25 kohm (w 2u l 9.4u) = 20 kohm, the unit of Rv; the tail sits at the midpoint} -60 780 0 0 0.25 0.25 {}
T {the body effect of M1 and M2 sets the 0.804 gain, within 0.4 % over the corners} -60 805 0 0 0.25 0.25 {}
T {stage A: ia_p = (I(M3A) - I(M3B))/2 = +Io, ia_n = -Io} 1240 -390 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=PA1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l69 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1280 -300 0 0 {name=l70 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1320 -270 0 1 {name=l71 sig_type=std_logic lab=ia_p}
C {lab_pin.sym} 1320 -300 0 1 {name=l72 sig_type=std_logic lab=avdd}
T {half of M3A or M3B, (Ic +- Io)/2 with Ic = 18 uA} 1490 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -190 0 0 {name=PA2 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -220 0 1 {name=l73 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1280 -190 0 0 {name=l74 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1320 -160 0 1 {name=l75 sig_type=std_logic lab=da2}
C {lab_pin.sym} 1320 -190 0 1 {name=l76 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -80 0 0 {name=PA3 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -110 0 1 {name=l77 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1280 -80 0 0 {name=l78 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1320 -50 0 1 {name=l79 sig_type=std_logic lab=ia_n}
C {lab_pin.sym} 1320 -80 0 1 {name=l80 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 30 0 0 {name=PA4 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 0 0 1 {name=l81 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1280 30 0 0 {name=l82 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1320 60 0 1 {name=l83 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1320 30 0 1 {name=l84 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 140 0 0 {name=DA2 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 110 0 1 {name=l85 sig_type=std_logic lab=da2}
C {lab_pin.sym} 1280 140 0 0 {name=l86 sig_type=std_logic lab=da2}
C {lab_pin.sym} 1320 170 0 1 {name=l87 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 140 0 1 {name=l88 sig_type=std_logic lab=avss}
T {Vgs near the X level keeps the mirror Vds matched} 1490 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 250 0 0 {name=NA2 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=l89 sig_type=std_logic lab=ia_p}
C {lab_pin.sym} 1280 250 0 0 {name=l90 sig_type=std_logic lab=da2}
C {lab_pin.sym} 1320 280 0 1 {name=l91 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 250 0 1 {name=l92 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 360 0 0 {name=DA1 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 1 {name=l93 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1280 360 0 0 {name=l94 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1320 390 0 1 {name=l95 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 360 0 1 {name=l96 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 470 0 0 {name=NA1 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 440 0 1 {name=l97 sig_type=std_logic lab=ia_n}
C {lab_pin.sym} 1280 470 0 0 {name=l98 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1320 500 0 1 {name=l99 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 470 0 1 {name=l100 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 580 0 0 {name=MPDA2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 550 0 1 {name=l101 sig_type=std_logic lab=da2}
C {lab_pin.sym} 1280 580 0 0 {name=l102 sig_type=std_logic lab=pd_hv}
C {lab_pin.sym} 1320 610 0 1 {name=l103 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 580 0 1 {name=l104 sig_type=std_logic lab=avss}
T {power-down pull-downs} 1490 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 690 0 0 {name=MPDA1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 660 0 1 {name=l105 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1280 690 0 0 {name=l106 sig_type=std_logic lab=pd_hv}
C {lab_pin.sym} 1320 720 0 1 {name=l107 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 690 0 1 {name=l108 sig_type=std_logic lab=avss}
T {stage B: ib_p = (I(M3A) - I(M3B))/2 = +Io, ib_n = -Io} 2440 -390 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -300 0 0 {name=PB1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 1 {name=l109 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2480 -300 0 0 {name=l110 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2520 -270 0 1 {name=l111 sig_type=std_logic lab=ib_p}
C {lab_pin.sym} 2520 -300 0 1 {name=l112 sig_type=std_logic lab=avdd}
T {half of M3A or M3B, (Ic +- Io)/2 with Ic = 18 uA} 2690 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -190 0 0 {name=PB2 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -220 0 1 {name=l113 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2480 -190 0 0 {name=l114 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2520 -160 0 1 {name=l115 sig_type=std_logic lab=db2}
C {lab_pin.sym} 2520 -190 0 1 {name=l116 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -80 0 0 {name=PB3 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -110 0 1 {name=l117 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2480 -80 0 0 {name=l118 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2520 -50 0 1 {name=l119 sig_type=std_logic lab=ib_n}
C {lab_pin.sym} 2520 -80 0 1 {name=l120 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 30 0 0 {name=PB4 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 0 0 1 {name=l121 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2480 30 0 0 {name=l122 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2520 60 0 1 {name=l123 sig_type=std_logic lab=db1}
C {lab_pin.sym} 2520 30 0 1 {name=l124 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 140 0 0 {name=DB2 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 110 0 1 {name=l125 sig_type=std_logic lab=db2}
C {lab_pin.sym} 2480 140 0 0 {name=l126 sig_type=std_logic lab=db2}
C {lab_pin.sym} 2520 170 0 1 {name=l127 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2520 140 0 1 {name=l128 sig_type=std_logic lab=avss}
T {Vgs near the X level keeps the mirror Vds matched} 2690 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 250 0 0 {name=NB2 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 220 0 1 {name=l129 sig_type=std_logic lab=ib_p}
C {lab_pin.sym} 2480 250 0 0 {name=l130 sig_type=std_logic lab=db2}
C {lab_pin.sym} 2520 280 0 1 {name=l131 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2520 250 0 1 {name=l132 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 360 0 0 {name=DB1 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 330 0 1 {name=l133 sig_type=std_logic lab=db1}
C {lab_pin.sym} 2480 360 0 0 {name=l134 sig_type=std_logic lab=db1}
C {lab_pin.sym} 2520 390 0 1 {name=l135 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2520 360 0 1 {name=l136 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 470 0 0 {name=NB1 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 440 0 1 {name=l137 sig_type=std_logic lab=ib_n}
C {lab_pin.sym} 2480 470 0 0 {name=l138 sig_type=std_logic lab=db1}
C {lab_pin.sym} 2520 500 0 1 {name=l139 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2520 470 0 1 {name=l140 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 580 0 0 {name=MPDB2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 550 0 1 {name=l141 sig_type=std_logic lab=db2}
C {lab_pin.sym} 2480 580 0 0 {name=l142 sig_type=std_logic lab=pd_hv}
C {lab_pin.sym} 2520 610 0 1 {name=l143 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2520 580 0 1 {name=l144 sig_type=std_logic lab=avss}
T {power-down pull-downs} 2690 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 690 0 0 {name=MPDB1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 660 0 1 {name=l145 sig_type=std_logic lab=db1}
C {lab_pin.sym} 2480 690 0 0 {name=l146 sig_type=std_logic lab=pd_hv}
C {lab_pin.sym} 2520 720 0 1 {name=l147 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2520 690 0 1 {name=l148 sig_type=std_logic lab=avss}
T {stage C: ic_p = (I(M3A) - I(M3B))/4 = +Io/2, ic_n = -Io/2, for the range alarm} 3580 -390 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 -300 0 0 {name=PC1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 -330 0 1 {name=l149 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3620 -300 0 0 {name=l150 sig_type=std_logic lab=x1}
C {lab_pin.sym} 3660 -270 0 1 {name=l151 sig_type=std_logic lab=ic_p}
C {lab_pin.sym} 3660 -300 0 1 {name=l152 sig_type=std_logic lab=avdd}
T {half of PA1, so PC1 and PC4 load x1 with half of M3A's gate area} 3830 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 -190 0 0 {name=PC2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 -220 0 1 {name=l153 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3620 -190 0 0 {name=l154 sig_type=std_logic lab=x2}
C {lab_pin.sym} 3660 -160 0 1 {name=l155 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 3660 -190 0 1 {name=l156 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 -80 0 0 {name=PC3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 -110 0 1 {name=l157 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3620 -80 0 0 {name=l158 sig_type=std_logic lab=x2}
C {lab_pin.sym} 3660 -50 0 1 {name=l159 sig_type=std_logic lab=ic_n}
C {lab_pin.sym} 3660 -80 0 1 {name=l160 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 30 0 0 {name=PC4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 0 0 1 {name=l161 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3620 30 0 0 {name=l162 sig_type=std_logic lab=x1}
C {lab_pin.sym} 3660 60 0 1 {name=l163 sig_type=std_logic lab=dc1}
C {lab_pin.sym} 3660 30 0 1 {name=l164 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 140 0 0 {name=DC2 l=8u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 110 0 1 {name=l165 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 3620 140 0 0 {name=l166 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 3660 170 0 1 {name=l167 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3660 140 0 1 {name=l168 sig_type=std_logic lab=avss}
T {half of DA2 at the same current density, so Vgs and the mirror Vds stay as in stage A} 3830 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 250 0 0 {name=NC2 l=8u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 220 0 1 {name=l169 sig_type=std_logic lab=ic_p}
C {lab_pin.sym} 3620 250 0 0 {name=l170 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 3660 280 0 1 {name=l171 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3660 250 0 1 {name=l172 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 360 0 0 {name=DC1 l=8u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 330 0 1 {name=l173 sig_type=std_logic lab=dc1}
C {lab_pin.sym} 3620 360 0 0 {name=l174 sig_type=std_logic lab=dc1}
C {lab_pin.sym} 3660 390 0 1 {name=l175 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3660 360 0 1 {name=l176 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 470 0 0 {name=NC1 l=8u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 440 0 1 {name=l177 sig_type=std_logic lab=ic_n}
C {lab_pin.sym} 3620 470 0 0 {name=l178 sig_type=std_logic lab=dc1}
C {lab_pin.sym} 3660 500 0 1 {name=l179 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3660 470 0 1 {name=l180 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 580 0 0 {name=MPDC2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 550 0 1 {name=l181 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 3620 580 0 0 {name=l182 sig_type=std_logic lab=pd_hv}
C {lab_pin.sym} 3660 610 0 1 {name=l183 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3660 580 0 1 {name=l184 sig_type=std_logic lab=avss}
T {power-down pull-downs} 3830 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 690 0 0 {name=MPDC1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 660 0 1 {name=l185 sig_type=std_logic lab=dc1}
C {lab_pin.sym} 3620 690 0 0 {name=l186 sig_type=std_logic lab=pd_hv}
C {lab_pin.sym} 3660 720 0 1 {name=l187 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3660 690 0 1 {name=l188 sig_type=std_logic lab=avss}
T {PC1 carries (18 uA + Io)/4 at the trip, so its match to M3A sets most of the stage's share of sigma(Vr)} 3580 780 0 0 0.25 0.25 {}
