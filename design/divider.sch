v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=R1 w=1e-6 l=77.25e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=v1}
C {lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=v1_m}
C {sg13g2_pr/rppd.sym} 220 100 0 0 {name=R2 w=1e-6 l=77.25e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 70 0 0 {name=l3 sig_type=std_logic lab=v1_m}
C {lab_pin.sym} 220 130 0 0 {name=l4 sig_type=std_logic lab=v1d}
C {sg13g2_pr/rppd.sym} 340 100 0 0 {name=R3 w=1e-6 l=77.25e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 70 0 0 {name=l5 sig_type=std_logic lab=v1d}
C {lab_pin.sym} 340 130 0 0 {name=l6 sig_type=std_logic lab=v1_r}
C {sg13g2_pr/rppd.sym} 460 100 0 0 {name=R4 w=1e-6 l=77.25e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 70 0 0 {name=l7 sig_type=std_logic lab=v1_r}
C {lab_pin.sym} 460 130 0 0 {name=l8 sig_type=std_logic lab=vref}
C {sg13g2_pr/rppd.sym} 100 260 0 0 {name=R5 w=1e-6 l=77.25e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 230 0 0 {name=l9 sig_type=std_logic lab=v2}
C {lab_pin.sym} 100 290 0 0 {name=l10 sig_type=std_logic lab=v2_m}
C {sg13g2_pr/rppd.sym} 220 260 0 0 {name=R6 w=1e-6 l=77.25e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 230 0 0 {name=l11 sig_type=std_logic lab=v2_m}
C {lab_pin.sym} 220 290 0 0 {name=l12 sig_type=std_logic lab=v2d}
C {sg13g2_pr/rppd.sym} 340 260 0 0 {name=R7 w=1e-6 l=77.25e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 230 0 0 {name=l13 sig_type=std_logic lab=v2d}
C {lab_pin.sym} 340 290 0 0 {name=l14 sig_type=std_logic lab=v2_r}
C {sg13g2_pr/rppd.sym} 460 260 0 0 {name=R8 w=1e-6 l=77.25e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 230 0 0 {name=l15 sig_type=std_logic lab=v2_r}
C {lab_pin.sym} 460 290 0 0 {name=l16 sig_type=std_logic lab=vref}
C {sg13g2_pr/rppd.sym} 100 420 0 0 {name=R9 w=1e-6 l=77.25e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 390 0 0 {name=l17 sig_type=std_logic lab=v1d}
C {lab_pin.sym} 100 450 0 0 {name=l18 sig_type=std_logic lab=b1_a}
C {sg13g2_pr/rppd.sym} 220 420 0 0 {name=R10 w=1e-6 l=77.25e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 390 0 0 {name=l19 sig_type=std_logic lab=b1_a}
C {lab_pin.sym} 220 450 0 0 {name=l20 sig_type=std_logic lab=b1_b}
C {sg13g2_pr/rppd.sym} 340 420 0 0 {name=R11 w=1e-6 l=77.25e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 390 0 0 {name=l21 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 340 450 0 0 {name=l22 sig_type=std_logic lab=b1_c}
C {sg13g2_pr/rppd.sym} 460 420 0 0 {name=R12 w=1e-6 l=77.25e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 390 0 0 {name=l23 sig_type=std_logic lab=b1_c}
C {lab_pin.sym} 460 450 0 0 {name=l24 sig_type=std_logic lab=vcd}
C {sg13g2_pr/rppd.sym} 100 580 0 0 {name=R13 w=1e-6 l=77.25e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 550 0 0 {name=l25 sig_type=std_logic lab=vcd}
C {lab_pin.sym} 100 610 0 0 {name=l26 sig_type=std_logic lab=b2_a}
C {sg13g2_pr/rppd.sym} 220 580 0 0 {name=R14 w=1e-6 l=77.25e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 550 0 0 {name=l27 sig_type=std_logic lab=b2_a}
C {lab_pin.sym} 220 610 0 0 {name=l28 sig_type=std_logic lab=b2_b}
C {sg13g2_pr/rppd.sym} 340 580 0 0 {name=R15 w=1e-6 l=77.25e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 550 0 0 {name=l29 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 340 610 0 0 {name=l30 sig_type=std_logic lab=b2_c}
C {sg13g2_pr/rppd.sym} 460 580 0 0 {name=R16 w=1e-6 l=77.25e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 550 0 0 {name=l31 sig_type=std_logic lab=b2_c}
C {lab_pin.sym} 460 610 0 0 {name=l32 sig_type=std_logic lab=v2d}
C {ipin.sym} -200 40 0 0 {name=p1 lab=v1}
C {ipin.sym} -200 80 0 0 {name=p2 lab=v2}
C {iopin.sym} -200 120 0 0 {name=p3 lab=vref}
C {opin.sym} -200 160 0 0 {name=p4 lab=v1d}
C {opin.sym} -200 200 0 0 {name=p5 lab=v2d}
C {opin.sym} -200 240 0 0 {name=p6 lab=vcd}
C {iopin.sym} -200 280 0 0 {name=p7 lab=avss}
T {INPUT DIVIDERS} 80 20 0 0 0.3 0.3 {}
T {two 20k units make each R = 40k, 2:1 to vref} 80 40 0 0 0.2 0.2 {}
T {AVERAGING BRIDGE} 80 390 0 0 0.3 0.3 {}
T {four units make each 2R = 80k, so v1d - v2d = 0.4 vd} 80 410 0 0 0.2 0.2 {}
T {one unit everywhere: w = 1u, l = 77.25u, 20.0k at tt, ratios by count} 80 -20 0 0 0.2 0.2 {}
T {minimum width: a third of the 2u unit's capacitance, which shortens the RC into vcd} 80 -5 0 0 0.2 0.2 {}
