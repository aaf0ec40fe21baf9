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
T {enable ramp} -200 -20 0 0 0.2 0.2 {}
T {36 kohm into the enable gates, so that the ring} -420 200 0 0 0.2 0.2 {}
T {sweeps up through the tank band after start rises} -420 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 60 0 0 {name=RRP w=0.50e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 30 0 0 {name=l9 lab=startb}
C {lab_pin.sym} -200 90 0 0 {name=l10 lab=penable}
C {sg13g2_pr/rppd.sym} -100 60 0 0 {name=RRN w=0.50e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 30 0 0 {name=l11 lab=start}
C {lab_pin.sym} -100 90 0 0 {name=l12 lab=nenable}
T {fast turn-off at stop} -420 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 260 0 0 {name=MPOFF l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -180 290 0 1 {name=l14 lab=penable}
C {lab_pin.sym} -220 260 0 0 {name=l15 lab=start}
C {lab_pin.sym} -180 260 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 360 0 0 {name=MNOFF l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 330 0 1 {name=l17 lab=nenable}
C {lab_pin.sym} -80 390 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -120 360 0 0 {name=l19 lab=startb}
C {lab_pin.sym} -80 360 0 1 {name=l20 lab=vss}
T {tri-state ring} 0 -320 0 0 0.2 0.2 {}
T {stage 1 takes stage 2 crossed, which gives the odd inversion} 0 -300 0 0 0.2 0.2 {}
T {enables three times the input width, so that the stack} 1100 -250 0 0 0.2 0.2 {}
T {costs little speed at ss} 1100 -230 0 0 0.2 0.2 {}
T {full speed 2.37 GHz at ss_hot, 4.98 GHz at ff_hot} 1100 -210 0 0 0.2 0.2 {}
T {(starter_alone, schematic)} 1100 -190 0 0 0.2 0.2 {}
T {p twice n for even edges} 1100 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -240 0 0 {name=MPE1 l=0.13u w=7.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 120 -210 0 1 {name=l22 lab=tsp1}
C {lab_pin.sym} 80 -240 0 0 {name=l23 lab=penable}
C {lab_pin.sym} 120 -240 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -140 0 0 {name=MPI1 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=l25 lab=tsp1}
C {lab_pin.sym} 120 -110 0 1 {name=l26 lab=ring1p}
C {lab_pin.sym} 80 -140 0 0 {name=l27 lab=ring2n}
C {lab_pin.sym} 120 -140 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=MNI1 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l29 lab=ring1p}
C {lab_pin.sym} 120 -10 0 1 {name=l30 lab=tsn1}
C {lab_pin.sym} 80 -40 0 0 {name=l31 lab=ring2n}
C {lab_pin.sym} 120 -40 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MNE1 l=0.13u w=3.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l33 lab=tsn1}
C {lab_pin.sym} 120 90 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 80 60 0 0 {name=l35 lab=nenable}
C {lab_pin.sym} 120 60 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -240 0 0 {name=MPE2 l=0.13u w=7.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 370 -210 0 1 {name=l38 lab=tsp2}
C {lab_pin.sym} 330 -240 0 0 {name=l39 lab=penable}
C {lab_pin.sym} 370 -240 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -140 0 0 {name=MPI2 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -170 0 1 {name=l41 lab=tsp2}
C {lab_pin.sym} 370 -110 0 1 {name=l42 lab=ring1n}
C {lab_pin.sym} 330 -140 0 0 {name=l43 lab=ring2p}
C {lab_pin.sym} 370 -140 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -40 0 0 {name=MNI2 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -70 0 1 {name=l45 lab=ring1n}
C {lab_pin.sym} 370 -10 0 1 {name=l46 lab=tsn2}
C {lab_pin.sym} 330 -40 0 0 {name=l47 lab=ring2p}
C {lab_pin.sym} 370 -40 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 60 0 0 {name=MNE2 l=0.13u w=3.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 30 0 1 {name=l49 lab=tsn2}
C {lab_pin.sym} 370 90 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 330 60 0 0 {name=l51 lab=nenable}
C {lab_pin.sym} 370 60 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=MPE3 l=0.13u w=7.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 620 -210 0 1 {name=l54 lab=tsp3}
C {lab_pin.sym} 580 -240 0 0 {name=l55 lab=penable}
C {lab_pin.sym} 620 -240 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=MPI3 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l57 lab=tsp3}
C {lab_pin.sym} 620 -110 0 1 {name=l58 lab=ring2p}
C {lab_pin.sym} 580 -140 0 0 {name=l59 lab=ring1p}
C {lab_pin.sym} 620 -140 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=MNI3 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l61 lab=ring2p}
C {lab_pin.sym} 620 -10 0 1 {name=l62 lab=tsn3}
C {lab_pin.sym} 580 -40 0 0 {name=l63 lab=ring1p}
C {lab_pin.sym} 620 -40 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MNE3 l=0.13u w=3.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l65 lab=tsn3}
C {lab_pin.sym} 620 90 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 580 60 0 0 {name=l67 lab=nenable}
C {lab_pin.sym} 620 60 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -240 0 0 {name=MPE4 l=0.13u w=7.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -270 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 870 -210 0 1 {name=l70 lab=tsp4}
C {lab_pin.sym} 830 -240 0 0 {name=l71 lab=penable}
C {lab_pin.sym} 870 -240 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -140 0 0 {name=MPI4 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -170 0 1 {name=l73 lab=tsp4}
C {lab_pin.sym} 870 -110 0 1 {name=l74 lab=ring2n}
C {lab_pin.sym} 830 -140 0 0 {name=l75 lab=ring1n}
C {lab_pin.sym} 870 -140 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -40 0 0 {name=MNI4 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -70 0 1 {name=l77 lab=ring2n}
C {lab_pin.sym} 870 -10 0 1 {name=l78 lab=tsn4}
C {lab_pin.sym} 830 -40 0 0 {name=l79 lab=ring1n}
C {lab_pin.sym} 870 -40 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 60 0 0 {name=MNE4 l=0.13u w=3.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 30 0 1 {name=l81 lab=tsn4}
C {lab_pin.sym} 870 90 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 830 60 0 0 {name=l83 lab=nenable}
C {lab_pin.sym} 870 60 0 1 {name=l84 lab=vss}
T {stage latches} 0 140 0 0 0.2 0.2 {}
T {0.65 of the input pair, fed through the enables of} 1100 210 0 0 0.2 0.2 {}
T {the stage that drives the same node, so that the ramp} 1100 230 0 0 0.2 0.2 {}
T {starves latch and ring together} 1100 250 0 0 0.2 0.2 {}
T {at 0.55 the ring stayed in the common-mode state} 1100 270 0 0 0.2 0.2 {}
T {at five corners (starter_alone, schematic)} 1100 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MPL1 l=0.13u w=1.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l85 lab=tsp2}
C {lab_pin.sym} 120 230 0 1 {name=l86 lab=ring1n}
C {lab_pin.sym} 80 200 0 0 {name=l87 lab=ring1p}
C {lab_pin.sym} 120 200 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MNL1 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l89 lab=ring1n}
C {lab_pin.sym} 120 330 0 1 {name=l90 lab=tsn2}
C {lab_pin.sym} 80 300 0 0 {name=l91 lab=ring1p}
C {lab_pin.sym} 120 300 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 200 0 0 {name=MPL2 l=0.13u w=1.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 170 0 1 {name=l93 lab=tsp1}
C {lab_pin.sym} 370 230 0 1 {name=l94 lab=ring1p}
C {lab_pin.sym} 330 200 0 0 {name=l95 lab=ring1n}
C {lab_pin.sym} 370 200 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 300 0 0 {name=MNL2 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 270 0 1 {name=l97 lab=ring1p}
C {lab_pin.sym} 370 330 0 1 {name=l98 lab=tsn1}
C {lab_pin.sym} 330 300 0 0 {name=l99 lab=ring1n}
C {lab_pin.sym} 370 300 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPL3 l=0.13u w=1.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l101 lab=tsp4}
C {lab_pin.sym} 620 230 0 1 {name=l102 lab=ring2n}
C {lab_pin.sym} 580 200 0 0 {name=l103 lab=ring2p}
C {lab_pin.sym} 620 200 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNL3 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l105 lab=ring2n}
C {lab_pin.sym} 620 330 0 1 {name=l106 lab=tsn4}
C {lab_pin.sym} 580 300 0 0 {name=l107 lab=ring2p}
C {lab_pin.sym} 620 300 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 200 0 0 {name=MPL4 l=0.13u w=1.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 170 0 1 {name=l109 lab=tsp3}
C {lab_pin.sym} 870 230 0 1 {name=l110 lab=ring2p}
C {lab_pin.sym} 830 200 0 0 {name=l111 lab=ring2n}
C {lab_pin.sym} 870 200 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 300 0 0 {name=MNL4 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 270 0 1 {name=l113 lab=ring2p}
C {lab_pin.sym} 870 330 0 1 {name=l114 lab=tsn3}
C {lab_pin.sym} 830 300 0 0 {name=l115 lab=ring2n}
C {lab_pin.sym} 870 300 0 1 {name=l116 lab=vss}
T {kick buffers and coupling} 0 380 0 0 0.2 0.2 {}
T {small first stage unloads the ring} 1100 430 0 0 0.2 0.2 {}
T {drives 19 fF rail to rail} 1100 640 0 0 0.2 0.2 {}
T {19 fF, 16.6 fF seen with start low at tt} 1100 840 0 0 0.2 0.2 {}
T {(ac at 2.45 GHz, schematic)} 1100 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 440 0 0 {name=MPA1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 120 470 0 1 {name=l118 lab=driveip}
C {lab_pin.sym} 80 440 0 0 {name=l119 lab=ring1n}
C {lab_pin.sym} 120 440 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=MNA1 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l121 lab=driveip}
C {lab_pin.sym} 120 570 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 80 540 0 0 {name=l123 lab=ring1n}
C {lab_pin.sym} 120 540 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=MPB1 l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 120 670 0 1 {name=l126 lab=kickip}
C {lab_pin.sym} 80 640 0 0 {name=l127 lab=driveip}
C {lab_pin.sym} 120 640 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 740 0 0 {name=MNB1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=l129 lab=kickip}
C {lab_pin.sym} 120 770 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 80 740 0 0 {name=l131 lab=driveip}
C {lab_pin.sym} 120 740 0 1 {name=l132 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 840 0 0 {name=CK1 model=cap_cmim w=3.50e-6 l=3.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l133 lab=ip}
C {lab_pin.sym} 220 870 0 0 {name=l134 lab=kickip}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 440 0 0 {name=MPA2 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 410 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 370 470 0 1 {name=l136 lab=driveqp}
C {lab_pin.sym} 330 440 0 0 {name=l137 lab=ring2p}
C {lab_pin.sym} 370 440 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 540 0 0 {name=MNA2 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 510 0 1 {name=l139 lab=driveqp}
C {lab_pin.sym} 370 570 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 330 540 0 0 {name=l141 lab=ring2p}
C {lab_pin.sym} 370 540 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 640 0 0 {name=MPB2 l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 610 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 370 670 0 1 {name=l144 lab=kickqp}
C {lab_pin.sym} 330 640 0 0 {name=l145 lab=driveqp}
C {lab_pin.sym} 370 640 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 740 0 0 {name=MNB2 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 710 0 1 {name=l147 lab=kickqp}
C {lab_pin.sym} 370 770 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 330 740 0 0 {name=l149 lab=driveqp}
C {lab_pin.sym} 370 740 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 470 840 0 0 {name=CK2 model=cap_cmim w=3.50e-6 l=3.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 470 810 0 0 {name=l151 lab=qp}
C {lab_pin.sym} 470 870 0 0 {name=l152 lab=kickqp}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=MPA3 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 620 470 0 1 {name=l154 lab=drivein}
C {lab_pin.sym} 580 440 0 0 {name=l155 lab=ring1p}
C {lab_pin.sym} 620 440 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=MNA3 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 1 {name=l157 lab=drivein}
C {lab_pin.sym} 620 570 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 580 540 0 0 {name=l159 lab=ring1p}
C {lab_pin.sym} 620 540 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 640 0 0 {name=MPB3 l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 620 670 0 1 {name=l162 lab=kickin}
C {lab_pin.sym} 580 640 0 0 {name=l163 lab=drivein}
C {lab_pin.sym} 620 640 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 740 0 0 {name=MNB3 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 710 0 1 {name=l165 lab=kickin}
C {lab_pin.sym} 620 770 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 580 740 0 0 {name=l167 lab=drivein}
C {lab_pin.sym} 620 740 0 1 {name=l168 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 840 0 0 {name=CK3 model=cap_cmim w=3.50e-6 l=3.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 810 0 0 {name=l169 lab=in}
C {lab_pin.sym} 720 870 0 0 {name=l170 lab=kickin}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 440 0 0 {name=MPA4 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 410 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 870 470 0 1 {name=l172 lab=driveqn}
C {lab_pin.sym} 830 440 0 0 {name=l173 lab=ring2n}
C {lab_pin.sym} 870 440 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 540 0 0 {name=MNA4 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 510 0 1 {name=l175 lab=driveqn}
C {lab_pin.sym} 870 570 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 830 540 0 0 {name=l177 lab=ring2n}
C {lab_pin.sym} 870 540 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 640 0 0 {name=MPB4 l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 610 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 870 670 0 1 {name=l180 lab=kickqn}
C {lab_pin.sym} 830 640 0 0 {name=l181 lab=driveqn}
C {lab_pin.sym} 870 640 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 740 0 0 {name=MNB4 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 710 0 1 {name=l183 lab=kickqn}
C {lab_pin.sym} 870 770 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 830 740 0 0 {name=l185 lab=driveqn}
C {lab_pin.sym} 870 740 0 1 {name=l186 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 970 840 0 0 {name=CK4 model=cap_cmim w=3.50e-6 l=3.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 970 810 0 0 {name=l187 lab=qn}
C {lab_pin.sym} 970 870 0 0 {name=l188 lab=kickqn}
T {off-state reset} 0 920 0 0 0.2 0.2 {}
T {p low and n high while start is low, so that every} 1100 960 0 0 0.2 0.2 {}
T {start takes the same path and the kick buffers} 1100 980 0 0 0.2 0.2 {}
T {see full logic levels} 1100 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 980 0 0 {name=MNR1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l189 lab=ring1p}
C {lab_pin.sym} 120 1010 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 80 980 0 0 {name=l191 lab=startb}
C {lab_pin.sym} 120 980 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 980 0 0 {name=MPR2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 950 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 370 1010 0 1 {name=l194 lab=ring1n}
C {lab_pin.sym} 330 980 0 0 {name=l195 lab=start}
C {lab_pin.sym} 370 980 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 980 0 0 {name=MNR3 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 950 0 1 {name=l197 lab=ring2p}
C {lab_pin.sym} 620 1010 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 580 980 0 0 {name=l199 lab=startb}
C {lab_pin.sym} 620 980 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 980 0 0 {name=MPR4 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 950 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 870 1010 0 1 {name=l202 lab=ring2n}
C {lab_pin.sym} 830 980 0 0 {name=l203 lab=start}
C {lab_pin.sym} 870 980 0 1 {name=l204 lab=vdd}
