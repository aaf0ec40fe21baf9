v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=start}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ip}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=in}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=qp}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=qn}
T {start complement} -200 -300 0 0 0.2 0.2 {}
T {drives enable gates only} -160 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -240 0 0 {name=MPEN l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -180 -210 0 1 {name=l2 lab=startb}
C {lab_pin.sym} -220 -240 0 0 {name=l3 lab=start}
C {lab_pin.sym} -180 -240 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -140 0 0 {name=MNEN l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -170 0 1 {name=l5 lab=startb}
C {lab_pin.sym} -180 -110 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -220 -140 0 0 {name=l7 lab=start}
C {lab_pin.sym} -180 -140 0 1 {name=l8 lab=vss}
T {tri-state ring} 0 -320 0 0 0.2 0.2 {}
T {stage 1 takes stage 2 crossed, which gives the odd inversion} 0 -300 0 0 0.2 0.2 {}
T {enable as wide as input} 1100 -250 0 0 0.2 0.2 {}
T {2.46 GHz at tt, 1.64 GHz at ss_cold} 1100 -110 0 0 0.2 0.2 {}
T {p twice n for even edges} 1100 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -240 0 0 {name=MPE1 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 120 -210 0 1 {name=l10 lab=tsp1}
C {lab_pin.sym} 80 -240 0 0 {name=l11 lab=startb}
C {lab_pin.sym} 120 -240 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -140 0 0 {name=MPI1 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=l13 lab=tsp1}
C {lab_pin.sym} 120 -110 0 1 {name=l14 lab=ring1p}
C {lab_pin.sym} 80 -140 0 0 {name=l15 lab=ring2n}
C {lab_pin.sym} 120 -140 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=MNI1 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l17 lab=ring1p}
C {lab_pin.sym} 120 -10 0 1 {name=l18 lab=tsn1}
C {lab_pin.sym} 80 -40 0 0 {name=l19 lab=ring2n}
C {lab_pin.sym} 120 -40 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MNE1 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l21 lab=tsn1}
C {lab_pin.sym} 120 90 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 80 60 0 0 {name=l23 lab=start}
C {lab_pin.sym} 120 60 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -240 0 0 {name=MPE2 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 370 -210 0 1 {name=l26 lab=tsp2}
C {lab_pin.sym} 330 -240 0 0 {name=l27 lab=startb}
C {lab_pin.sym} 370 -240 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -140 0 0 {name=MPI2 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -170 0 1 {name=l29 lab=tsp2}
C {lab_pin.sym} 370 -110 0 1 {name=l30 lab=ring1n}
C {lab_pin.sym} 330 -140 0 0 {name=l31 lab=ring2p}
C {lab_pin.sym} 370 -140 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -40 0 0 {name=MNI2 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -70 0 1 {name=l33 lab=ring1n}
C {lab_pin.sym} 370 -10 0 1 {name=l34 lab=tsn2}
C {lab_pin.sym} 330 -40 0 0 {name=l35 lab=ring2p}
C {lab_pin.sym} 370 -40 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 60 0 0 {name=MNE2 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 30 0 1 {name=l37 lab=tsn2}
C {lab_pin.sym} 370 90 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 330 60 0 0 {name=l39 lab=start}
C {lab_pin.sym} 370 60 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=MPE3 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 620 -210 0 1 {name=l42 lab=tsp3}
C {lab_pin.sym} 580 -240 0 0 {name=l43 lab=startb}
C {lab_pin.sym} 620 -240 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=MPI3 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l45 lab=tsp3}
C {lab_pin.sym} 620 -110 0 1 {name=l46 lab=ring2p}
C {lab_pin.sym} 580 -140 0 0 {name=l47 lab=ring1p}
C {lab_pin.sym} 620 -140 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=MNI3 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l49 lab=ring2p}
C {lab_pin.sym} 620 -10 0 1 {name=l50 lab=tsn3}
C {lab_pin.sym} 580 -40 0 0 {name=l51 lab=ring1p}
C {lab_pin.sym} 620 -40 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MNE3 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l53 lab=tsn3}
C {lab_pin.sym} 620 90 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 580 60 0 0 {name=l55 lab=start}
C {lab_pin.sym} 620 60 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -240 0 0 {name=MPE4 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -270 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 870 -210 0 1 {name=l58 lab=tsp4}
C {lab_pin.sym} 830 -240 0 0 {name=l59 lab=startb}
C {lab_pin.sym} 870 -240 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -140 0 0 {name=MPI4 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -170 0 1 {name=l61 lab=tsp4}
C {lab_pin.sym} 870 -110 0 1 {name=l62 lab=ring2n}
C {lab_pin.sym} 830 -140 0 0 {name=l63 lab=ring1n}
C {lab_pin.sym} 870 -140 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -40 0 0 {name=MNI4 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -70 0 1 {name=l65 lab=ring2n}
C {lab_pin.sym} 870 -10 0 1 {name=l66 lab=tsn4}
C {lab_pin.sym} 830 -40 0 0 {name=l67 lab=ring1n}
C {lab_pin.sym} 870 -40 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 60 0 0 {name=MNE4 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 30 0 1 {name=l69 lab=tsn4}
C {lab_pin.sym} 870 90 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 830 60 0 0 {name=l71 lab=start}
C {lab_pin.sym} 870 60 0 1 {name=l72 lab=vss}
T {stage latches} 0 140 0 0 0.2 0.2 {}
T {0.6 of the tri-state} 1100 210 0 0 0.2 0.2 {}
T {at 0.36 the ring locked in a common-mode state} 1100 240 0 0 0.2 0.2 {}
T {and at 1.5 it stalled} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MPL1 l=0.13u w=1.44u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 120 230 0 1 {name=l74 lab=ring1n}
C {lab_pin.sym} 80 200 0 0 {name=l75 lab=ring1p}
C {lab_pin.sym} 120 200 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MNL1 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l77 lab=ring1n}
C {lab_pin.sym} 120 330 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 80 300 0 0 {name=l79 lab=ring1p}
C {lab_pin.sym} 120 300 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 200 0 0 {name=MPL2 l=0.13u w=1.44u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 370 230 0 1 {name=l82 lab=ring1p}
C {lab_pin.sym} 330 200 0 0 {name=l83 lab=ring1n}
C {lab_pin.sym} 370 200 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 300 0 0 {name=MNL2 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 270 0 1 {name=l85 lab=ring1p}
C {lab_pin.sym} 370 330 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 330 300 0 0 {name=l87 lab=ring1n}
C {lab_pin.sym} 370 300 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPL3 l=0.13u w=1.44u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 620 230 0 1 {name=l90 lab=ring2n}
C {lab_pin.sym} 580 200 0 0 {name=l91 lab=ring2p}
C {lab_pin.sym} 620 200 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNL3 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l93 lab=ring2n}
C {lab_pin.sym} 620 330 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l95 lab=ring2p}
C {lab_pin.sym} 620 300 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 200 0 0 {name=MPL4 l=0.13u w=1.44u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 170 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 870 230 0 1 {name=l98 lab=ring2p}
C {lab_pin.sym} 830 200 0 0 {name=l99 lab=ring2n}
C {lab_pin.sym} 870 200 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 300 0 0 {name=MNL4 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 270 0 1 {name=l101 lab=ring2p}
C {lab_pin.sym} 870 330 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 830 300 0 0 {name=l103 lab=ring2n}
C {lab_pin.sym} 870 300 0 1 {name=l104 lab=vss}
T {off-state reset} 0 700 0 0 0.2 0.2 {}
T {overrides the latch at stop} 1100 740 0 0 0.2 0.2 {}
T {p low and n high while start is low, because the operating} 1100 770 0 0 0.2 0.2 {}
T {point otherwise sits at the latch midpoint and draws current} 1100 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 760 0 0 {name=MNR1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l105 lab=ring1p}
C {lab_pin.sym} 120 790 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 80 760 0 0 {name=l107 lab=startb}
C {lab_pin.sym} 120 760 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 760 0 0 {name=MPR2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 730 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 370 790 0 1 {name=l110 lab=ring1n}
C {lab_pin.sym} 330 760 0 0 {name=l111 lab=start}
C {lab_pin.sym} 370 760 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 760 0 0 {name=MNR3 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=l113 lab=ring2p}
C {lab_pin.sym} 620 790 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 580 760 0 0 {name=l115 lab=startb}
C {lab_pin.sym} 620 760 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 760 0 0 {name=MPR4 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 730 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 870 790 0 1 {name=l118 lab=ring2n}
C {lab_pin.sym} 830 760 0 0 {name=l119 lab=start}
C {lab_pin.sym} 870 760 0 1 {name=l120 lab=vdd}
T {kick buffers and coupling} 0 380 0 0 0.2 0.2 {}
T {drives 19 fF rail to rail} 1100 480 0 0 0.2 0.2 {}
T {19 fF, 16.5 fF seen off at tt: the 9.8 fF first cut
lost to a 3 mV wrong-order seed at ss_cold} 1100 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 440 0 0 {name=MPB1 l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 120 470 0 1 {name=l122 lab=kickip}
C {lab_pin.sym} 80 440 0 0 {name=l123 lab=ring1p}
C {lab_pin.sym} 120 440 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=MNB1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l125 lab=kickip}
C {lab_pin.sym} 120 570 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 80 540 0 0 {name=l127 lab=ring1p}
C {lab_pin.sym} 120 540 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 640 0 0 {name=CK1 model=cap_cmim w=3.50e-6 l=3.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 610 0 0 {name=l129 lab=ip}
C {lab_pin.sym} 220 670 0 0 {name=l130 lab=kickip}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 440 0 0 {name=MPB2 l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 410 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 370 470 0 1 {name=l132 lab=kickqp}
C {lab_pin.sym} 330 440 0 0 {name=l133 lab=ring2n}
C {lab_pin.sym} 370 440 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 540 0 0 {name=MNB2 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 510 0 1 {name=l135 lab=kickqp}
C {lab_pin.sym} 370 570 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 330 540 0 0 {name=l137 lab=ring2n}
C {lab_pin.sym} 370 540 0 1 {name=l138 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 470 640 0 0 {name=CK2 model=cap_cmim w=3.50e-6 l=3.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 470 610 0 0 {name=l139 lab=qp}
C {lab_pin.sym} 470 670 0 0 {name=l140 lab=kickqp}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=MPB3 l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 620 470 0 1 {name=l142 lab=kickin}
C {lab_pin.sym} 580 440 0 0 {name=l143 lab=ring1n}
C {lab_pin.sym} 620 440 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=MNB3 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 1 {name=l145 lab=kickin}
C {lab_pin.sym} 620 570 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 580 540 0 0 {name=l147 lab=ring1n}
C {lab_pin.sym} 620 540 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 640 0 0 {name=CK3 model=cap_cmim w=3.50e-6 l=3.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l149 lab=in}
C {lab_pin.sym} 720 670 0 0 {name=l150 lab=kickin}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 440 0 0 {name=MPB4 l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 410 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 870 470 0 1 {name=l152 lab=kickqn}
C {lab_pin.sym} 830 440 0 0 {name=l153 lab=ring2p}
C {lab_pin.sym} 870 440 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 540 0 0 {name=MNB4 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 510 0 1 {name=l155 lab=kickqn}
C {lab_pin.sym} 870 570 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 830 540 0 0 {name=l157 lab=ring2p}
C {lab_pin.sym} 870 540 0 1 {name=l158 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 970 640 0 0 {name=CK4 model=cap_cmim w=3.50e-6 l=3.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 970 610 0 0 {name=l159 lab=qn}
C {lab_pin.sym} 970 670 0 0 {name=l160 lab=kickqn}
