v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=vcd}
C {ipin.sym} -600 -760 0 0 {name=p2 lab=vref}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=fb}
C {iopin.sym} -600 -680 0 0 {name=p4 lab=vrep}
C {opin.sym} -600 -640 0 0 {name=p5 lab=vo}
C {opin.sym} -560 -640 0 0 {name=p15 lab=vw}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=tap_g2}
C {iopin.sym} -600 -560 0 0 {name=p7 lab=tap_g4}
C {iopin.sym} -600 -520 0 0 {name=p8 lab=tap_g8}
C {ipin.sym} -600 -480 0 0 {name=p9 lab=nbias}
C {ipin.sym} -600 -440 0 0 {name=p10 lab=pbias}
C {ipin.sym} -600 -400 0 0 {name=p11 lab=pd_hv}
C {ipin.sym} -600 -360 0 0 {name=p12 lab=pd_hv_b}
C {iopin.sym} -600 -320 0 0 {name=p13 lab=avdd}
C {iopin.sym} -600 -280 0 0 {name=p14 lab=avss}
T {pbias and pd_hv are not needed here.
They stay in the port list shared with the other blocks.} -600 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA1 l=1.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vcd}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=avss}
T {150 um2 a device: 0.8 mV sigma a pair at A_VT 7 mV um.
W/L 67 runs 15 uA near weak inversion (gm/Id 15 at ss, 3.0 V, 125 C),
so the same area gives 1.6 times the gm of the first cut's W/L 17.} 180 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MA2 l=1.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MB1 l=1.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=avss}
T {Pair B copies pair A, so the gain follows the string ratio
except for body effect (up to +3 % at vrep 1.2 V).
fb sits on the diode side: its gate capacitance is not multiplied by the gain.} 180 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MB2 l=1.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 850 0 0 {name=MTA l=2u w=60u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l17 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} -20 850 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 880 0 1 {name=l19 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 850 0 1 {name=l20 sig_type=std_logic lab=avss}
T {15 nbias units, 30 uA a pair.
Slew into Cc near 30 V/us.} 180 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1050 0 0 {name=MTB l=2u w=60u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l21 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} -20 1050 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 1080 0 1 {name=l23 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 1050 0 1 {name=l24 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l25 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 0 0 0 {name=l26 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1020 30 0 1 {name=l27 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1020 0 0 1 {name=l28 sig_type=std_logic lab=avdd}
T {80 um2 a device. W/L 20 (gm/Id near 5 at 30 uA) keeps the mirror pole clear of the
loop crossover on tap_g2. Its offset at vcd is 0.6 of its Vt mismatch, about 0.43 mV sigma.} 1180 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MP2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l29 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 200 0 0 {name=l30 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1020 230 0 1 {name=l31 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 200 0 1 {name=l32 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 450 0 0 {name=MPD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l33 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 450 0 0 {name=l34 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 1020 480 0 1 {name=l35 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 450 0 1 {name=l36 sig_type=std_logic lab=avdd}
T {Minimum clamps. In power-down they hold n1 and nd at avdd,
so the mirror and the output device are off.} 1180 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 650 0 0 {name=MPD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 620 0 1 {name=l37 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 650 0 0 {name=l38 sig_type=std_logic lab=pd_hv_b}
C {lab_pin.sym} 1020 680 0 1 {name=l39 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1020 650 0 1 {name=l40 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M5 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l41 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1980 0 0 0 {name=l42 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2020 30 0 1 {name=l43 sig_type=std_logic lab=vo}
C {lab_pin.sym} 2020 0 0 1 {name=l44 sig_type=std_logic lab=avdd}
T {Common-source output, 60 uA at the mirror's Vsg: W/L 40 is twice the mirror's.
L 1u keeps its gate small on n1, which sets the pole of RZ with n1.
No follower buffer: at 3.0 V and -40 C an nMOS follower tops out near 1.5 V and a
pMOS one bottoms out near 1.15 V, against vo = vrep +- 0.8 V. The string (200 kohm)
is light enough for this stage to drive it.} 2180 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 250 0 0 {name=M6 l=2u w=120u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l45 sig_type=std_logic lab=vo}
C {lab_pin.sym} 1980 250 0 0 {name=l46 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2020 280 0 1 {name=l47 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2020 250 0 1 {name=l48 sig_type=std_logic lab=avss}
T {30 nbias units, 60 uA: pulls vo down through Cc and the load at about 30 V/us.} 2180 230 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2000 500 0 0 {name=RZ w=2e-6 l=70e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 470 0 1 {name=l49 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2000 530 0 1 {name=l50 sig_type=std_logic lab=nc}
T {9.1 kohm, above 1/gm of M5 (3.3 kohm at ss, 3.0 V, 125 C): the Miller zero in the
left half plane gives the lead that holds the margin at fast_hot. A larger RZ lifts
the loop gain on tap_g2 above crossover toward 0 dB.} 2060 480 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2000 700 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 670 0 1 {name=l51 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2000 730 0 1 {name=l52 sig_type=std_logic lab=vo}
T {1.02 pF: GBW near 31 MHz at ss, 3.0 V, 125 C, where gm is least, so vw settles
inside the step budget. Smaller Cc costs margin at fast_hot.} 2060 680 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=CL model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 1 {name=l53 sig_type=std_logic lab=vo}
C {lab_pin.sym} 2000 930 0 1 {name=l54 sig_type=std_logic lab=tap_g2}
T {296 fF lead across the top 12 units. It over-compensates the string against the fb gate
and the string's own capacitance. The excess lead holds the margin on tap_g8 with vw at
a trip, where the window's load gates couple vw into vrep. It ends at tap_g2, not at fb,
so a loop break at fb still sees every path.} 2060 880 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=R1 w=1e-6 l=48.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 1 {name=l55 sig_type=std_logic lab=tap_g8}
C {lab_pin.sym} 3200 30 0 1 {name=l56 sig_type=std_logic lab=vrep}
C {sg13g2_pr/rppd.sym} 3400 0 0 0 {name=R2 w=1e-6 l=48.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -30 0 1 {name=l57 sig_type=std_logic lab=tap_g4}
C {lab_pin.sym} 3400 30 0 1 {name=l58 sig_type=std_logic lab=tap_g8}
C {sg13g2_pr/rppd.sym} 3600 0 0 0 {name=R3 w=1e-6 l=48.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -30 0 1 {name=l59 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3600 30 0 1 {name=l60 sig_type=std_logic lab=tap_g4}
C {sg13g2_pr/rppd.sym} 3800 0 0 0 {name=R4 w=1e-6 l=48.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 -30 0 1 {name=l61 sig_type=std_logic lab=tap_g2}
C {lab_pin.sym} 3800 30 0 1 {name=l62 sig_type=std_logic lab=s3}
C {sg13g2_pr/rppd.sym} 4000 0 0 0 {name=R5 w=1e-6 l=48.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 -30 0 1 {name=l63 sig_type=std_logic lab=s5}
C {lab_pin.sym} 4000 30 0 1 {name=l64 sig_type=std_logic lab=tap_g2}
C {sg13g2_pr/rppd.sym} 4200 0 0 0 {name=R6 w=1e-6 l=48.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -30 0 1 {name=l65 sig_type=std_logic lab=s6}
C {lab_pin.sym} 4200 30 0 1 {name=l66 sig_type=std_logic lab=s5}
C {sg13g2_pr/rppd.sym} 4400 0 0 0 {name=R7 w=1e-6 l=48.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 -30 0 1 {name=l67 sig_type=std_logic lab=s7}
C {lab_pin.sym} 4400 30 0 1 {name=l68 sig_type=std_logic lab=s6}
C {sg13g2_pr/rppd.sym} 4600 0 0 0 {name=R8 w=1e-6 l=48.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4600 -30 0 1 {name=l69 sig_type=std_logic lab=s8}
C {lab_pin.sym} 4600 30 0 1 {name=l70 sig_type=std_logic lab=s7}
C {sg13g2_pr/rppd.sym} 3200 250 0 0 {name=R9 w=1e-6 l=48.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 220 0 1 {name=l71 sig_type=std_logic lab=s9}
C {lab_pin.sym} 3200 280 0 1 {name=l72 sig_type=std_logic lab=s8}
C {sg13g2_pr/rppd.sym} 3400 250 0 0 {name=R10 w=1e-6 l=48.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 220 0 1 {name=l73 sig_type=std_logic lab=s10}
C {lab_pin.sym} 3400 280 0 1 {name=l74 sig_type=std_logic lab=s9}
C {sg13g2_pr/rppd.sym} 3600 250 0 0 {name=R11 w=1e-6 l=48.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 220 0 1 {name=l75 sig_type=std_logic lab=s11}
C {lab_pin.sym} 3600 280 0 1 {name=l76 sig_type=std_logic lab=s10}
C {sg13g2_pr/rppd.sym} 3800 250 0 0 {name=R12 w=1e-6 l=48.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 220 0 1 {name=l77 sig_type=std_logic lab=vw}
C {lab_pin.sym} 3800 280 0 1 {name=l78 sig_type=std_logic lab=s11}
C {sg13g2_pr/rppd.sym} 4000 250 0 0 {name=R13 w=1e-6 l=48.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 220 0 1 {name=l79 sig_type=std_logic lab=s13}
C {lab_pin.sym} 4000 280 0 1 {name=l80 sig_type=std_logic lab=vw}
C {sg13g2_pr/rppd.sym} 4200 250 0 0 {name=R14 w=1e-6 l=48.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 220 0 1 {name=l81 sig_type=std_logic lab=s14}
C {lab_pin.sym} 4200 280 0 1 {name=l82 sig_type=std_logic lab=s13}
C {sg13g2_pr/rppd.sym} 4400 250 0 0 {name=R15 w=1e-6 l=48.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 220 0 1 {name=l83 sig_type=std_logic lab=s15}
C {lab_pin.sym} 4400 280 0 1 {name=l84 sig_type=std_logic lab=s14}
C {sg13g2_pr/rppd.sym} 4600 250 0 0 {name=R16 w=1e-6 l=48.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4600 220 0 1 {name=l85 sig_type=std_logic lab=vo}
C {lab_pin.sym} 4600 280 0 1 {name=l86 sig_type=std_logic lab=s15}
T {Feedback string: 16 separate 12.5 kohm units (48.5 squares at 1 um, minimum width for the least
capacitance), from vrep up to vo. Taps after 1, 2 and 4 units give gains of 16, 8 and 4.
Half the first cut's unit halves the resistance behind fb and vw, which the fb gate and
the window's first stages load, for 4 uA of string current at 0.8 V of swing.} 3200 400 0 0 0.25 0.25 {}
