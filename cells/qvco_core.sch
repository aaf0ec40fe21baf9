v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=vtune}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=band}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=start}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=ip}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=in}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=qp}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=qn}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=si}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=sq}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=tail}
T {cross-coupled pairs} -40 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MI1 l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l13 lab=ip}
C {lab_pin.sym} -20 -600 0 0 {name=l14 lab=in}
C {lab_pin.sym} 20 -570 0 1 {name=l15 lab=si_pair}
C {lab_pin.sym} 20 -600 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -600 0 0 {name=MI2 l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -630 0 1 {name=l17 lab=in}
C {lab_pin.sym} 120 -600 0 0 {name=l18 lab=ip}
C {lab_pin.sym} 160 -570 0 1 {name=l19 lab=si_pair}
C {lab_pin.sym} 160 -600 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=MQ1 l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l21 lab=qp}
C {lab_pin.sym} 280 -600 0 0 {name=l22 lab=qn}
C {lab_pin.sym} 320 -570 0 1 {name=l23 lab=sq_pair}
C {lab_pin.sym} 320 -600 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -600 0 0 {name=MQ2 l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -630 0 1 {name=l25 lab=qn}
C {lab_pin.sym} 420 -600 0 0 {name=l26 lab=qp}
C {lab_pin.sym} 460 -570 0 1 {name=l27 lab=sq_pair}
C {lab_pin.sym} 460 -600 0 1 {name=l28 lab=vss}
T {60u for loop gain 2.56
at 2.28 GHz, 1.25 mA each} 600 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -600 0 0 {name=CT model=cap_cmim w=6.00e-6 l=6.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -630 0 0 {name=l29 lab=si}
C {lab_pin.sym} 900 -570 0 0 {name=l30 lab=sq}
T {kept small: pair source cap
already tunes the 1.6 nH tail} 920 -620 0 0 0.2 0.2 {}
T {degeneration} 1100 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1100 -600 0 0 {name=RSI w=5.0e-6 l=31.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -630 0 0 {name=l500 lab=si_pair}
C {lab_pin.sym} 1100 -570 0 0 {name=l501 lab=si}
C {sg13g2_pr/cap_cmim.sym} 1180 -600 0 0 {name=CSI1 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 -630 0 0 {name=l502 lab=si}
C {lab_pin.sym} 1180 -570 0 0 {name=l503 lab=si_pair}
C {sg13g2_pr/cap_cmim.sym} 1240 -600 0 0 {name=CSI2 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 -630 0 0 {name=l504 lab=si}
C {lab_pin.sym} 1240 -570 0 0 {name=l505 lab=si_pair}
C {sg13g2_pr/rsil.sym} 1340 -600 0 0 {name=RSQ w=5.0e-6 l=31.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 -630 0 0 {name=l506 lab=sq_pair}
C {lab_pin.sym} 1340 -570 0 0 {name=l507 lab=sq}
C {sg13g2_pr/cap_cmim.sym} 1420 -600 0 0 {name=CSQ1 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 0 {name=l508 lab=sq}
C {lab_pin.sym} 1420 -570 0 0 {name=l509 lab=sq_pair}
C {sg13g2_pr/cap_cmim.sym} 1480 -600 0 0 {name=CSQ2 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 -630 0 0 {name=l510 lab=sq}
C {lab_pin.sym} 1480 -570 0 0 {name=l511 lab=sq_pair}
T {45 ohm, 104 mV at 2.3 mA: a core that takes
more than its share lifts its own source, so
the split holds under mismatch at ss_cold in
band 1, where the shared node alone let one
core take 3.3 of 4.6 mA} 1100 -560 0 0 0.2 0.2 {}
T {2.7 pF, 12 ohm at 4.9 GHz: the second
harmonic passes round the resistor} 1180 -660 0 0 0.2 0.2 {}
T {ip tank} -40 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=CV0ip1 model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=lu1 lab=ip}
C {lab_pin.sym} 0 -220 0 0 {name=lub1 lab=ipv0}
C {sg13g2_pr/cap_cmim.sym} 40 -250 0 0 {name=CV0ip2 model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 -280 0 0 {name=lu2 lab=ip}
C {lab_pin.sym} 40 -220 0 0 {name=lub2 lab=ipv0}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -130 0 0 {name=MV0ip l=0.3u w=522u ng=174 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -160 0 1 {name=l33 lab=vtune}
C {lab_pin.sym} 20 -130 0 0 {name=l34 lab=ipv0}
C {lab_pin.sym} 60 -100 0 1 {name=l35 lab=vtune}
C {lab_pin.sym} 60 -130 0 1 {name=l36 lab=vtune}
C {sg13g2_pr/rppd.sym} 140 -10 0 0 {name=RV0ip w=0.50e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -40 0 0 {name=l37 lab=ipv0}
C {lab_pin.sym} 140 20 0 0 {name=l38 lab=vga}
T {cc about cv max, two units
rb(cc+cv) 8 ns} 60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -250 0 0 {name=CV1ip1 model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -280 0 0 {name=lu3 lab=ip}
C {lab_pin.sym} 260 -220 0 0 {name=lub3 lab=ipv1}
C {sg13g2_pr/cap_cmim.sym} 300 -250 0 0 {name=CV1ip2 model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -280 0 0 {name=lu4 lab=ip}
C {lab_pin.sym} 300 -220 0 0 {name=lub4 lab=ipv1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -130 0 0 {name=MV1ip l=0.3u w=183u ng=61 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -160 0 1 {name=l41 lab=vtune}
C {lab_pin.sym} 280 -130 0 0 {name=l42 lab=ipv1}
C {lab_pin.sym} 320 -100 0 1 {name=l43 lab=vtune}
C {lab_pin.sym} 320 -130 0 1 {name=l44 lab=vtune}
C {sg13g2_pr/rppd.sym} 400 -10 0 0 {name=RV1ip w=0.50e-6 l=5.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -40 0 0 {name=l45 lab=ipv1}
C {lab_pin.sym} 400 20 0 0 {name=l46 lab=vgb}
T {cc three times cv max, two units
rb(cc+cv) 8 ns} 320 -290 0 0 0.2 0.2 {}
T {low section gate on a vtune follower,
high section on 0.5 vdd} 560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -250 0 0 {name=CFip1 model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -280 0 0 {name=lcf1 lab=ip}
C {lab_pin.sym} 800 -220 0 0 {name=lcfb1 lab=ipf}
C {sg13g2_pr/cap_cmim.sym} 840 -250 0 0 {name=CFip2 model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -280 0 0 {name=lcf2 lab=ip}
C {lab_pin.sym} 840 -220 0 0 {name=lcfb2 lab=ipf}
C {sg13g2_pr/cap_cmim.sym} 880 -250 0 0 {name=CFip3 model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 -280 0 0 {name=lcf3 lab=ip}
C {lab_pin.sym} 880 -220 0 0 {name=lcfb3 lab=ipf}
C {sg13g2_pr/cap_cmim.sym} 920 -250 0 0 {name=CFip4 model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -280 0 0 {name=lcf4 lab=ip}
C {lab_pin.sym} 920 -220 0 0 {name=lcfb4 lab=ipf}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -130 0 0 {name=MFip l=0.5u w=164u ng=55 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -160 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 820 -130 0 0 {name=l50 lab=ipf}
C {lab_pin.sym} 860 -100 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 860 -130 0 1 {name=l52 lab=vss}
C {sg13g2_pr/rhigh.sym} 960 -10 0 0 {name=RFip w=0.50e-6 l=15.00e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -40 0 0 {name=l53 lab=ipf}
C {lab_pin.sym} 960 20 0 0 {name=l54 lab=capbias}
T {cf 2 x mos cap in four mim units: oxide sees
2/3 of swing, peak 1.29 V ff_hot
(oxide bench, sign-off run)} 860 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1150 -250 0 0 {name=CBip model=cap_cmim w=13.38e-6 l=13.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 -280 0 0 {name=l55 lab=ip}
C {lab_pin.sym} 1150 -220 0 0 {name=l56 lab=ipb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 -130 0 0 {name=MBip l=0.13u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1210 -160 0 1 {name=l57 lab=ipb}
C {lab_pin.sym} 1170 -130 0 0 {name=l58 lab=band}
C {lab_pin.sym} 1210 -100 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1210 -130 0 1 {name=l60 lab=vss}
C {sg13g2_pr/rhigh.sym} 1310 -130 0 0 {name=RBUip w=0.50e-6 l=33.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1310 -160 0 0 {name=l61 lab=bandb}
C {lab_pin.sym} 1310 -100 0 0 {name=l62 lab=ipb}
C {sg13g2_pr/rhigh.sym} 1310 -10 0 0 {name=RBDip w=0.50e-6 l=33.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1310 -40 0 0 {name=l63 lab=ipb}
C {lab_pin.sym} 1310 20 0 0 {name=l64 lab=vss}
T {ron 13 ohm} 1210 -160 0 0 0.2 0.2 {}
T {0.27 pF band step; 13.38 um is the
largest plate beside the fixed capacitor} 1190 -290 0 0 0.2 0.2 {}
T {off: plate at vdd/2} 1350 -90 0 0 0.2 0.2 {}
T {in tank} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CV0in1 model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=lu5 lab=in}
C {lab_pin.sym} 0 430 0 0 {name=lub5 lab=inv0}
C {sg13g2_pr/cap_cmim.sym} 40 400 0 0 {name=CV0in2 model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 370 0 0 {name=lu6 lab=in}
C {lab_pin.sym} 40 430 0 0 {name=lub6 lab=inv0}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 520 0 0 {name=MV0in l=0.3u w=522u ng=174 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 490 0 1 {name=l67 lab=vtune}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=inv0}
C {lab_pin.sym} 60 550 0 1 {name=l69 lab=vtune}
C {lab_pin.sym} 60 520 0 1 {name=l70 lab=vtune}
C {sg13g2_pr/rppd.sym} 140 640 0 0 {name=RV0in w=0.50e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 610 0 0 {name=l71 lab=inv0}
C {lab_pin.sym} 140 670 0 0 {name=l72 lab=vga}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=CV1in1 model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=lu7 lab=in}
C {lab_pin.sym} 260 430 0 0 {name=lub7 lab=inv1}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CV1in2 model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=lu8 lab=in}
C {lab_pin.sym} 300 430 0 0 {name=lub8 lab=inv1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=MV1in l=0.3u w=183u ng=61 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l75 lab=vtune}
C {lab_pin.sym} 280 520 0 0 {name=l76 lab=inv1}
C {lab_pin.sym} 320 550 0 1 {name=l77 lab=vtune}
C {lab_pin.sym} 320 520 0 1 {name=l78 lab=vtune}
C {sg13g2_pr/rppd.sym} 400 640 0 0 {name=RV1in w=0.50e-6 l=5.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 610 0 0 {name=l79 lab=inv1}
C {lab_pin.sym} 400 670 0 0 {name=l80 lab=vgb}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CFin1 model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=lcf5 lab=in}
C {lab_pin.sym} 800 430 0 0 {name=lcfb5 lab=inf}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=CFin2 model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=lcf6 lab=in}
C {lab_pin.sym} 840 430 0 0 {name=lcfb6 lab=inf}
C {sg13g2_pr/cap_cmim.sym} 880 400 0 0 {name=CFin3 model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 370 0 0 {name=lcf7 lab=in}
C {lab_pin.sym} 880 430 0 0 {name=lcfb7 lab=inf}
C {sg13g2_pr/cap_cmim.sym} 920 400 0 0 {name=CFin4 model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=lcf8 lab=in}
C {lab_pin.sym} 920 430 0 0 {name=lcfb8 lab=inf}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MFin l=0.5u w=164u ng=55 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 820 520 0 0 {name=l84 lab=inf}
C {lab_pin.sym} 860 550 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 860 520 0 1 {name=l86 lab=vss}
C {sg13g2_pr/rhigh.sym} 960 640 0 0 {name=RFin w=0.50e-6 l=15.00e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 610 0 0 {name=l87 lab=inf}
C {lab_pin.sym} 960 670 0 0 {name=l88 lab=capbias}
C {sg13g2_pr/cap_cmim.sym} 1150 400 0 0 {name=CBin model=cap_cmim w=13.38e-6 l=13.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 370 0 0 {name=l89 lab=in}
C {lab_pin.sym} 1150 430 0 0 {name=l90 lab=inb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 520 0 0 {name=MBin l=0.13u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1210 490 0 1 {name=l91 lab=inb}
C {lab_pin.sym} 1170 520 0 0 {name=l92 lab=band}
C {lab_pin.sym} 1210 550 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1210 520 0 1 {name=l94 lab=vss}
C {sg13g2_pr/rhigh.sym} 1310 520 0 0 {name=RBUin w=0.50e-6 l=33.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1310 490 0 0 {name=l95 lab=bandb}
C {lab_pin.sym} 1310 550 0 0 {name=l96 lab=inb}
C {sg13g2_pr/rhigh.sym} 1310 640 0 0 {name=RBDin w=0.50e-6 l=33.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1310 610 0 0 {name=l97 lab=inb}
C {lab_pin.sym} 1310 670 0 0 {name=l98 lab=vss}
T {qp tank} -40 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1050 0 0 {name=CV0qp1 model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1020 0 0 {name=lu9 lab=qp}
C {lab_pin.sym} 0 1080 0 0 {name=lub9 lab=qpv0}
C {sg13g2_pr/cap_cmim.sym} 40 1050 0 0 {name=CV0qp2 model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 1020 0 0 {name=lu10 lab=qp}
C {lab_pin.sym} 40 1080 0 0 {name=lub10 lab=qpv0}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1170 0 0 {name=MV0qp l=0.3u w=522u ng=174 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1140 0 1 {name=l101 lab=vtune}
C {lab_pin.sym} 20 1170 0 0 {name=l102 lab=qpv0}
C {lab_pin.sym} 60 1200 0 1 {name=l103 lab=vtune}
C {lab_pin.sym} 60 1170 0 1 {name=l104 lab=vtune}
C {sg13g2_pr/rppd.sym} 140 1290 0 0 {name=RV0qp w=0.50e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 1260 0 0 {name=l105 lab=qpv0}
C {lab_pin.sym} 140 1320 0 0 {name=l106 lab=vga}
C {sg13g2_pr/cap_cmim.sym} 260 1050 0 0 {name=CV1qp1 model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1020 0 0 {name=lu11 lab=qp}
C {lab_pin.sym} 260 1080 0 0 {name=lub11 lab=qpv1}
C {sg13g2_pr/cap_cmim.sym} 300 1050 0 0 {name=CV1qp2 model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1020 0 0 {name=lu12 lab=qp}
C {lab_pin.sym} 300 1080 0 0 {name=lub12 lab=qpv1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1170 0 0 {name=MV1qp l=0.3u w=183u ng=61 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1140 0 1 {name=l109 lab=vtune}
C {lab_pin.sym} 280 1170 0 0 {name=l110 lab=qpv1}
C {lab_pin.sym} 320 1200 0 1 {name=l111 lab=vtune}
C {lab_pin.sym} 320 1170 0 1 {name=l112 lab=vtune}
C {sg13g2_pr/rppd.sym} 400 1290 0 0 {name=RV1qp w=0.50e-6 l=5.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1260 0 0 {name=l113 lab=qpv1}
C {lab_pin.sym} 400 1320 0 0 {name=l114 lab=vgb}
C {sg13g2_pr/cap_cmim.sym} 800 1050 0 0 {name=CFqp1 model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1020 0 0 {name=lcf9 lab=qp}
C {lab_pin.sym} 800 1080 0 0 {name=lcfb9 lab=qpf}
C {sg13g2_pr/cap_cmim.sym} 840 1050 0 0 {name=CFqp2 model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1020 0 0 {name=lcf10 lab=qp}
C {lab_pin.sym} 840 1080 0 0 {name=lcfb10 lab=qpf}
C {sg13g2_pr/cap_cmim.sym} 880 1050 0 0 {name=CFqp3 model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 1020 0 0 {name=lcf11 lab=qp}
C {lab_pin.sym} 880 1080 0 0 {name=lcfb11 lab=qpf}
C {sg13g2_pr/cap_cmim.sym} 920 1050 0 0 {name=CFqp4 model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 1020 0 0 {name=lcf12 lab=qp}
C {lab_pin.sym} 920 1080 0 0 {name=lcfb12 lab=qpf}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1170 0 0 {name=MFqp l=0.5u w=164u ng=55 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1140 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 820 1170 0 0 {name=l118 lab=qpf}
C {lab_pin.sym} 860 1200 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 860 1170 0 1 {name=l120 lab=vss}
C {sg13g2_pr/rhigh.sym} 960 1290 0 0 {name=RFqp w=0.50e-6 l=15.00e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1260 0 0 {name=l121 lab=qpf}
C {lab_pin.sym} 960 1320 0 0 {name=l122 lab=capbias}
C {sg13g2_pr/cap_cmim.sym} 1150 1050 0 0 {name=CBqp model=cap_cmim w=13.38e-6 l=13.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 1020 0 0 {name=l123 lab=qp}
C {lab_pin.sym} 1150 1080 0 0 {name=l124 lab=qpb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 1170 0 0 {name=MBqp l=0.13u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1210 1140 0 1 {name=l125 lab=qpb}
C {lab_pin.sym} 1170 1170 0 0 {name=l126 lab=band}
C {lab_pin.sym} 1210 1200 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1210 1170 0 1 {name=l128 lab=vss}
C {sg13g2_pr/rhigh.sym} 1310 1170 0 0 {name=RBUqp w=0.50e-6 l=33.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1310 1140 0 0 {name=l129 lab=bandb}
C {lab_pin.sym} 1310 1200 0 0 {name=l130 lab=qpb}
C {sg13g2_pr/rhigh.sym} 1310 1290 0 0 {name=RBDqp w=0.50e-6 l=33.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1310 1260 0 0 {name=l131 lab=qpb}
C {lab_pin.sym} 1310 1320 0 0 {name=l132 lab=vss}
T {qn tank} -40 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1700 0 0 {name=CV0qn1 model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=lu13 lab=qn}
C {lab_pin.sym} 0 1730 0 0 {name=lub13 lab=qnv0}
C {sg13g2_pr/cap_cmim.sym} 40 1700 0 0 {name=CV0qn2 model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 1670 0 0 {name=lu14 lab=qn}
C {lab_pin.sym} 40 1730 0 0 {name=lub14 lab=qnv0}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1820 0 0 {name=MV0qn l=0.3u w=522u ng=174 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1790 0 1 {name=l135 lab=vtune}
C {lab_pin.sym} 20 1820 0 0 {name=l136 lab=qnv0}
C {lab_pin.sym} 60 1850 0 1 {name=l137 lab=vtune}
C {lab_pin.sym} 60 1820 0 1 {name=l138 lab=vtune}
C {sg13g2_pr/rppd.sym} 140 1940 0 0 {name=RV0qn w=0.50e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 1910 0 0 {name=l139 lab=qnv0}
C {lab_pin.sym} 140 1970 0 0 {name=l140 lab=vga}
C {sg13g2_pr/cap_cmim.sym} 260 1700 0 0 {name=CV1qn1 model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1670 0 0 {name=lu15 lab=qn}
C {lab_pin.sym} 260 1730 0 0 {name=lub15 lab=qnv1}
C {sg13g2_pr/cap_cmim.sym} 300 1700 0 0 {name=CV1qn2 model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1670 0 0 {name=lu16 lab=qn}
C {lab_pin.sym} 300 1730 0 0 {name=lub16 lab=qnv1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1820 0 0 {name=MV1qn l=0.3u w=183u ng=61 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1790 0 1 {name=l143 lab=vtune}
C {lab_pin.sym} 280 1820 0 0 {name=l144 lab=qnv1}
C {lab_pin.sym} 320 1850 0 1 {name=l145 lab=vtune}
C {lab_pin.sym} 320 1820 0 1 {name=l146 lab=vtune}
C {sg13g2_pr/rppd.sym} 400 1940 0 0 {name=RV1qn w=0.50e-6 l=5.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1910 0 0 {name=l147 lab=qnv1}
C {lab_pin.sym} 400 1970 0 0 {name=l148 lab=vgb}
C {sg13g2_pr/cap_cmim.sym} 800 1700 0 0 {name=CFqn1 model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1670 0 0 {name=lcf13 lab=qn}
C {lab_pin.sym} 800 1730 0 0 {name=lcfb13 lab=qnf}
C {sg13g2_pr/cap_cmim.sym} 840 1700 0 0 {name=CFqn2 model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1670 0 0 {name=lcf14 lab=qn}
C {lab_pin.sym} 840 1730 0 0 {name=lcfb14 lab=qnf}
C {sg13g2_pr/cap_cmim.sym} 880 1700 0 0 {name=CFqn3 model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 1670 0 0 {name=lcf15 lab=qn}
C {lab_pin.sym} 880 1730 0 0 {name=lcfb15 lab=qnf}
C {sg13g2_pr/cap_cmim.sym} 920 1700 0 0 {name=CFqn4 model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=lcf16 lab=qn}
C {lab_pin.sym} 920 1730 0 0 {name=lcfb16 lab=qnf}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1820 0 0 {name=MFqn l=0.5u w=164u ng=55 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1790 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 820 1820 0 0 {name=l152 lab=qnf}
C {lab_pin.sym} 860 1850 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 860 1820 0 1 {name=l154 lab=vss}
C {sg13g2_pr/rhigh.sym} 960 1940 0 0 {name=RFqn w=0.50e-6 l=15.00e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1910 0 0 {name=l155 lab=qnf}
C {lab_pin.sym} 960 1970 0 0 {name=l156 lab=capbias}
C {sg13g2_pr/cap_cmim.sym} 1150 1700 0 0 {name=CBqn model=cap_cmim w=13.38e-6 l=13.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 1670 0 0 {name=l157 lab=qn}
C {lab_pin.sym} 1150 1730 0 0 {name=l158 lab=qnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 1820 0 0 {name=MBqn l=0.13u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1210 1790 0 1 {name=l159 lab=qnb}
C {lab_pin.sym} 1170 1820 0 0 {name=l160 lab=band}
C {lab_pin.sym} 1210 1850 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1210 1820 0 1 {name=l162 lab=vss}
C {sg13g2_pr/rhigh.sym} 1310 1820 0 0 {name=RBUqn w=0.50e-6 l=33.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1310 1790 0 0 {name=l163 lab=bandb}
C {lab_pin.sym} 1310 1850 0 0 {name=l164 lab=qnb}
C {sg13g2_pr/rhigh.sym} 1310 1940 0 0 {name=RBDqn w=0.50e-6 l=33.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1310 1910 0 0 {name=l165 lab=qnb}
C {lab_pin.sym} 1310 1970 0 0 {name=l166 lab=vss}
T {tail mirror} 1660 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -600 0 0 {name=MREF l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=l167 lab=iref}
C {lab_pin.sym} 1680 -600 0 0 {name=l168 lab=iref}
C {lab_pin.sym} 1720 -570 0 1 {name=l169 lab=nref}
C {lab_pin.sym} 1720 -600 0 1 {name=l170 lab=vss}
C {sg13g2_pr/rsil.sym} 1720 -490 0 0 {name=RREF w=0.50e-6 l=56.97e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 -520 0 0 {name=l171 lab=nref}
C {lab_pin.sym} 1720 -460 0 0 {name=l172 lab=ref_foot}
T {1:46, 100 uA in; at 120 uA the cores
lock in phase at the top of the high band
at tt and ff_hot} 1550 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -600 0 0 {name=MTAIL l=0.5u w=460u ng=92 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 1 {name=l173 lab=tail}
C {lab_pin.sym} 1880 -600 0 0 {name=l174 lab=iref}
C {lab_pin.sym} 1920 -570 0 1 {name=l175 lab=ntail}
C {lab_pin.sym} 1920 -600 0 1 {name=l176 lab=vss}
C {sg13g2_pr/rsil.sym} 1920 -490 0 0 {name=RTAIL w=9.20e-6 l=21.59e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -520 0 0 {name=l177 lab=ntail}
C {lab_pin.sym} 1920 -460 0 0 {name=l178 lab=tail_foot}
T {4.6 mA, saturated at 0.3 V
80 mV on rsil} 1960 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -380 0 0 {name=MSR l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -410 0 1 {name=l240 lab=ref_foot}
C {lab_pin.sym} 1680 -380 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1720 -350 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1720 -380 0 1 {name=l243 lab=vss}
T {always on: msw scaled by
1/46 (120 / 46 = 2.6 um), the
same drop at 1/46 of its
current, so the 1:46 ratio of
the plain mirror holds} 1480 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -380 0 0 {name=MSW l=0.13u w=120u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -410 0 1 {name=l244 lab=tail_foot}
C {lab_pin.sym} 1880 -380 0 0 {name=l245 lab=tail_on}
C {lab_pin.sym} 1920 -350 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 1920 -380 0 1 {name=l247 lab=vss}
T {tail switch at the foot, not in the gate:
mtail's gate stays settled on iref, so the
tail is on within 3 ns of start and the iref
node never discharges into a 3 pF gate;
25 to 30 mV read at 5 mA, tail full from 0.22 V} 1960 -420 0 0 0.2 0.2 {}
T {start gate} 2660 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -600 0 0 {name=MDET l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -630 0 1 {name=l301 lab=sense}
C {lab_pin.sym} 2680 -600 0 0 {name=l302 lab=iref}
C {lab_pin.sym} 2720 -570 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 2720 -600 0 1 {name=l304 lab=vss}
C {sg13g2_pr/rhigh.sym} 2800 -620 0 0 {name=RDET w=0.50e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -650 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 2800 -590 0 0 {name=l306 lab=sense}
T {detector: mdet sees the iref node as mref
does, about 20 uA at full iref; rdet and
the trip of mokp set ok at 53 to 55 uA
(tt, ss_cold, ff_hot, dc sweep, schematic)} 2840 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -480 0 0 {name=MOKP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -510 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 2680 -480 0 0 {name=l308 lab=sense}
C {lab_pin.sym} 2720 -450 0 1 {name=l309 lab=ok}
C {lab_pin.sym} 2720 -480 0 1 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -380 0 0 {name=MOKN l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -410 0 1 {name=l311 lab=ok}
C {lab_pin.sym} 2680 -380 0 0 {name=l312 lab=ok}
C {lab_pin.sym} 2720 -350 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 2720 -380 0 1 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 -380 0 0 {name=MOKS l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3040 -410 0 1 {name=l400 lab=ok}
C {lab_pin.sym} 3000 -380 0 0 {name=l401 lab=run_b}
C {lab_pin.sym} 3040 -350 0 1 {name=l402 lab=vss}
C {lab_pin.sym} 3040 -380 0 1 {name=l403 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 -380 0 0 {name=MOKC l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -410 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 2840 -380 0 0 {name=l316 lab=ok}
C {lab_pin.sym} 2880 -350 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 2880 -380 0 1 {name=l318 lab=vss}
T {moks (run_b on) sinks about 8 uA at every
corner while run is low, so mokp trips near
vdd less its threshold, which tracks rdet over
process and temperature; once run is high only
the mokn diode is left, so ok rises clear of
the latch and iref may drop by a third before
it falls: hysteresis against the dip that
mtail couples onto iref when the tail switches
on. mokn and mokc (0.5 pF) then hold ok for
an estimated 50 to 100 ns after iref is lost;
at ss_cold the reset takes longer, and no
bench measures it} 2920 -560 0 0 0.2 0.2 {}
T {latch: run = ok and (start or run)} 3260 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -600 0 0 {name=MLN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -630 0 1 {name=l319 lab=run_b}
C {lab_pin.sym} 3280 -600 0 0 {name=l320 lab=ok}
C {lab_pin.sym} 3320 -570 0 1 {name=l321 lab=latch_n}
C {lab_pin.sym} 3320 -600 0 1 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -500 0 0 {name=MLN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -530 0 1 {name=l323 lab=latch_n}
C {lab_pin.sym} 3280 -500 0 0 {name=l324 lab=start}
C {lab_pin.sym} 3320 -470 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 3320 -500 0 1 {name=l326 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -500 0 0 {name=MLN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -530 0 1 {name=l327 lab=latch_n}
C {lab_pin.sym} 3380 -500 0 0 {name=l328 lab=run}
C {lab_pin.sym} 3420 -470 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 3420 -500 0 1 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -600 0 0 {name=MLP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 -630 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 3500 -600 0 0 {name=l332 lab=ok}
C {lab_pin.sym} 3540 -570 0 1 {name=l333 lab=run_b}
C {lab_pin.sym} 3540 -600 0 1 {name=l334 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 -520 0 0 {name=MLP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -550 0 1 {name=l335 lab=latch_p}
C {lab_pin.sym} 3600 -520 0 0 {name=l336 lab=start}
C {lab_pin.sym} 3640 -490 0 1 {name=l337 lab=run_b}
C {lab_pin.sym} 3640 -520 0 1 {name=l338 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 -620 0 0 {name=MLP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -650 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 3600 -620 0 0 {name=l340 lab=run}
C {lab_pin.sym} 3640 -590 0 1 {name=l341 lab=latch_p}
C {lab_pin.sym} 3640 -620 0 1 {name=l342 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -500 0 0 {name=MRUNN l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -530 0 1 {name=l343 lab=run}
C {lab_pin.sym} 3780 -500 0 0 {name=l344 lab=run_b}
C {lab_pin.sym} 3820 -470 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 3820 -500 0 1 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -600 0 0 {name=MRUNP l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -630 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 3780 -600 0 0 {name=l348 lab=run_b}
C {lab_pin.sym} 3820 -570 0 1 {name=l349 lab=run}
C {lab_pin.sym} 3820 -600 0 1 {name=l350 lab=vdd}
T {mrunp weak against the 2 um stack,
so run comes up low when vdd rises
with start low, and the operating point
lands there too} 3860 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -380 0 0 {name=MDRN l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -410 0 1 {name=l351 lab=tail_on}
C {lab_pin.sym} 3780 -380 0 0 {name=l352 lab=run_b}
C {lab_pin.sym} 3820 -350 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 3820 -380 0 1 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -460 0 0 {name=MDRP l=1.6u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -490 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 3780 -460 0 0 {name=l356 lab=run_b}
C {lab_pin.sym} 3820 -430 0 1 {name=l357 lab=tail_on}
C {lab_pin.sym} 3820 -460 0 1 {name=l358 lab=vdd}
T {mdrn turns the tail off in 0.3 ns; mdrp is
weak on purpose, so that the gate of msw
reaches 0.5 V 10 to 13.5 ns after start
(ss_cold, ss 85 C, iref settled): the
starter's ring reaches the tank band
before the tail current does. A 4 um
driver lost the order there with iref
200 ns ahead (doc/start-sequence.md)} 3860 -400 0 0 0.2 0.2 {}
T {mos cap gate bias} 1660 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2070 -250 0 0 {name=RBC w=0.50e-6 l=12.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2070 -280 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 2070 -220 0 0 {name=l191 lab=capbias}
C {sg13g2_pr/rhigh.sym} 2200 -130 0 0 {name=RBN w=0.50e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -160 0 0 {name=l193 lab=capbias}
C {lab_pin.sym} 2200 -100 0 0 {name=l195 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2350 -130 0 0 {name=CDB model=cap_cmim w=18.30e-6 l=18.30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2350 -160 0 0 {name=l197 lab=capbias}
C {lab_pin.sym} 2350 -100 0 0 {name=l198 lab=vss}
T {fed from vdd, settled at rest before iref} 1550 -300 0 0 0.2 0.2 {}
T {0.70 vdd, 0.84 V at tt, 9 uA
a ratio of vdd keeps the peak under
1.32 V at ss 1.32 V -40 C, where 0.74 vdd
read 1.33 V, and the ss_cold trough
above threshold} 2240 -180 0 0 0.2 0.2 {}
T {varactor gate levels} 1660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=MCL l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 120 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1680 150 0 0 {name=l200 lab=vtune}
C {lab_pin.sym} 1720 180 0 1 {name=l201 lab=vga}
C {lab_pin.sym} 1720 150 0 1 {name=l202 lab=vss}
T {low section gate follows vtune
less one vgs, from about vtune 0.3 V,
so its oxide stays near 1.05 V at
vtune 1.2 V (oxide bench)} 1760 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 270 0 0 {name=RCL w=4e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 240 0 0 {name=l213 lab=vga}
C {lab_pin.sym} 1700 300 0 0 {name=l214 lab=vss}
T {650 ohm, 0.7 mA at vtune 1.2 V:
vga settles in about 10 ns against
the charge of four gates} 1760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 150 0 0 {name=RDB1 w=1e-6 l=5.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 120 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2100 180 0 0 {name=l216 lab=vgb}
C {sg13g2_pr/rppd.sym} 2100 250 0 0 {name=RDB2 w=1e-6 l=5.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 220 0 0 {name=l217 lab=vgb}
C {lab_pin.sym} 2100 280 0 0 {name=l218 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2250 250 0 0 {name=CDB2 model=cap_cmim w=28.0e-6 l=28.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 220 0 0 {name=l219 lab=vgb}
C {lab_pin.sym} 2250 280 0 0 {name=l220 lab=vss}
T {high section at 0.5 vdd, 0.6 V at tt:
0.4 mA, so that the 750 ohm source
moves the charge of four gates in
about 17 ns; its step sits above the
low section's} 2300 120 0 0 0.2 0.2 {}
T {band inverter} 1660 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1680 600 0 0 {name=l206 lab=band}
C {lab_pin.sym} 1720 630 0 1 {name=l207 lab=bandb}
C {lab_pin.sym} 1720 600 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 720 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 690 0 1 {name=l209 lab=bandb}
C {lab_pin.sym} 1680 720 0 0 {name=l210 lab=band}
C {lab_pin.sym} 1720 750 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1720 720 0 1 {name=l212 lab=vss}
T {capacitance per tank node, vtune 0.6 V, small signal at the operating point
with the tank nodes held at vdd, schematic, signoff sim of a branch-sensing copy of the core
part                        fF        ss_cold  ff_hot
pair (drain, other gate)    50        0.94     1.05
lower varactor section      916       0.98     0.99
upper varactor section      218       0.98     1.02
band cap, on / off          270 / 28  1.10     0.90
fixed branch, mos and mim   677       1.00     0.99
total, band on / off        2130 / 1888   1.00 / 0.99   0.98 / 0.99
band cap on scaled by plate area from the 12.6 um cut
buffer, starter and wiring load the nodes from outside the cell} -400 2400 0 0 0.2 0.2 {}
