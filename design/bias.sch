v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -300 40 0 0 {name=p2 lab=nbias}
C {opin.sym} -300 80 0 0 {name=p3 lab=pbias}
C {ipin.sym} -300 120 0 0 {name=p4 lab=pd_hv}
C {ipin.sym} -300 160 0 0 {name=p5 lab=pd_hv_b}
C {iopin.sym} -300 200 0 0 {name=p6 lab=avdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=avss}
T {INPUT DIODE} 0 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 120 0 0 {name=MSW w=10u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 120 90 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 120 0 0 {name=l2 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 120 150 0 1 {name=l3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 120 120 0 1 {name=l4 sig_type=std_logic lab=avss}
T {series switch, about 300 ohm, 3 mV at 10 uA} 80 165 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 120 0 0 {name=MD w=20u l=2u ng=5 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 520 90 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 480 120 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 150 0 1 {name=l7 sig_type=std_logic lab=avss}
C {lab_pin.sym} 520 120 0 1 {name=l8 sig_type=std_logic lab=avss}
T {five 2 uA units take the 10 uA pin current} 480 165 0 0 0.18 0.18 {}
T {PMOS LINE} 0 380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 500 0 0 {name=MNP w=20u l=2u ng=5 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 120 470 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 80 500 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 120 530 0 1 {name=l11 sig_type=std_logic lab=avss}
C {lab_pin.sym} 120 500 0 1 {name=l12 sig_type=std_logic lab=avss}
T {10 uA into the pMOS diode} 80 545 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 500 0 0 {name=MPD w=40u l=2u ng=5 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 520 470 0 1 {name=l13 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 480 500 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 520 530 0 1 {name=l15 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 520 500 0 1 {name=l16 sig_type=std_logic lab=avdd}
T {five 2 uA pMOS units} 480 545 0 0 0.18 0.18 {}
T {POWER-DOWN} 0 760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 880 0 0 {name=MCL w=4u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 120 850 0 1 {name=l17 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 80 880 0 0 {name=l18 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 120 910 0 1 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 880 0 1 {name=l20 sig_type=std_logic lab=avdd}
T {clamps the pin to avdd, so the host source sees 0 V} 80 925 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 880 0 0 {name=MNOFF w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 520 850 0 1 {name=l21 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 480 880 0 0 {name=l22 sig_type=std_logic lab=pd_hv}
C {lab_pin.sym} 520 910 0 1 {name=l23 sig_type=std_logic lab=avss}
C {lab_pin.sym} 520 880 0 1 {name=l24 sig_type=std_logic lab=avss}
T {nbias to avss} 480 925 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 880 0 0 {name=MPOFF w=4u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 920 850 0 1 {name=l25 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 880 880 0 0 {name=l26 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 920 910 0 1 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 880 0 1 {name=l28 sig_type=std_logic lab=avdd}
T {pbias to avdd} 880 925 0 0 0.18 0.18 {}
