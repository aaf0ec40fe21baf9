v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -510 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 -480 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 -450 0 0 {name=p_outn lab=outn}
T {p chain} -400 -330 0 0 0.2 0.2 {}
T {figures from buffer_alone at tt, schematic} -200 -600 0 0 0.2 0.2 {}
T {The delay spread comes mostly from the 2 nm length mismatch of each pmos in the kit models, which neither width nor fingers reduce.} -200 -570 0 0 0.2 0.2 {}
T {The stages are therefore sized for steep edges, not for area.} -200 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=CCp model=cap_cmim w=8.7e-06 l=8.7e-06 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -30 0 0 {name=p1 lab=inp}
C {lab_pin.sym} -300 30 0 0 {name=p2 lab=gatep}
T {113 fF, gate sees 0.69 of tank swing} -280 -10 0 0 0.2 0.2 {}
T {top plate on tank side} -280 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -150 -250 0 0 {name=RBp w=0.5e-6 l=3.4e-05 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 -280 0 0 {name=p3 lab=stage1p}
C {lab_pin.sym} -150 -220 0 0 {name=p4 lab=gatep}
T {100k self-bias, about 0.01 ps of spread} -130 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=MP1p l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 1 {name=p5 lab=vdd}
C {lab_pin.sym} 80 -80 0 0 {name=p6 lab=gatep}
C {lab_pin.sym} 120 -50 0 1 {name=p7 lab=stage1p}
C {lab_pin.sym} 120 -80 0 1 {name=p8 lab=vdd}
T {fanout 0.4, 2.4 ps per 10% of amplitude} 190 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MN1p l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=p9 lab=stage1p}
C {lab_pin.sym} 80 80 0 0 {name=p10 lab=gatep}
C {lab_pin.sym} 120 110 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 120 80 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -80 0 0 {name=MP2p l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -110 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} 680 -80 0 0 {name=p14 lab=stage1p}
C {lab_pin.sym} 720 -50 0 1 {name=p15 lab=stage2p}
C {lab_pin.sym} 720 -80 0 1 {name=p16 lab=vdd}
T {strong n side, light load on stage 1} 790 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MN2p l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 50 0 1 {name=p17 lab=stage2p}
C {lab_pin.sym} 680 80 0 0 {name=p18 lab=stage1p}
C {lab_pin.sym} 720 110 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 720 80 0 1 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -80 0 0 {name=MP3p l=0.13u w=9.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -110 0 1 {name=p21 lab=vdd}
C {lab_pin.sym} 1280 -80 0 0 {name=p22 lab=stage2p}
C {lab_pin.sym} 1320 -50 0 1 {name=p23 lab=stage3p}
C {lab_pin.sym} 1320 -80 0 1 {name=p24 lab=vdd}
T {strong n side offsets stage 2 and 4 skew} 1390 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 80 0 0 {name=MN3p l=0.13u w=9.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 50 0 1 {name=p25 lab=stage3p}
C {lab_pin.sym} 1280 80 0 0 {name=p26 lab=stage2p}
C {lab_pin.sym} 1320 110 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 1320 80 0 1 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -80 0 0 {name=MP4p l=0.13u w=14u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -110 0 1 {name=p29 lab=vdd}
C {lab_pin.sym} 1880 -80 0 0 {name=p30 lab=stage3p}
C {lab_pin.sym} 1920 -50 0 1 {name=p31 lab=outp}
C {lab_pin.sym} 1920 -80 0 1 {name=p32 lab=vdd}
T {58/42 ps edges at 100 fF} 1990 -90 0 0 0.2 0.2 {}
T {pmos set for 50% duty} 1990 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 80 0 0 {name=MN4p l=0.13u w=9.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 50 0 1 {name=p33 lab=outp}
C {lab_pin.sym} 1880 80 0 0 {name=p34 lab=stage3p}
C {lab_pin.sym} 1920 110 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 1920 80 0 1 {name=p36 lab=vss}
T {n chain, same sizes} -400 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 600 0 0 {name=CCn model=cap_cmim w=8.7e-06 l=8.7e-06 m=1 spiceprefix=X}
C {lab_pin.sym} -300 570 0 0 {name=p37 lab=inn}
C {lab_pin.sym} -300 630 0 0 {name=p38 lab=gaten}
C {sg13g2_pr/rhigh.sym} -150 350 0 0 {name=RBn w=0.5e-6 l=3.4e-05 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 320 0 0 {name=p39 lab=stage1n}
C {lab_pin.sym} -150 380 0 0 {name=p40 lab=gaten}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 520 0 0 {name=MP1n l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 490 0 1 {name=p41 lab=vdd}
C {lab_pin.sym} 80 520 0 0 {name=p42 lab=gaten}
C {lab_pin.sym} 120 550 0 1 {name=p43 lab=stage1n}
C {lab_pin.sym} 120 520 0 1 {name=p44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 680 0 0 {name=MN1n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 650 0 1 {name=p45 lab=stage1n}
C {lab_pin.sym} 80 680 0 0 {name=p46 lab=gaten}
C {lab_pin.sym} 120 710 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 120 680 0 1 {name=p48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 520 0 0 {name=MP2n l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=p49 lab=vdd}
C {lab_pin.sym} 680 520 0 0 {name=p50 lab=stage1n}
C {lab_pin.sym} 720 550 0 1 {name=p51 lab=stage2n}
C {lab_pin.sym} 720 520 0 1 {name=p52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 680 0 0 {name=MN2n l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 650 0 1 {name=p53 lab=stage2n}
C {lab_pin.sym} 680 680 0 0 {name=p54 lab=stage1n}
C {lab_pin.sym} 720 710 0 1 {name=p55 lab=vss}
C {lab_pin.sym} 720 680 0 1 {name=p56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 520 0 0 {name=MP3n l=0.13u w=9.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 490 0 1 {name=p57 lab=vdd}
C {lab_pin.sym} 1280 520 0 0 {name=p58 lab=stage2n}
C {lab_pin.sym} 1320 550 0 1 {name=p59 lab=stage3n}
C {lab_pin.sym} 1320 520 0 1 {name=p60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 680 0 0 {name=MN3n l=0.13u w=9.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 650 0 1 {name=p61 lab=stage3n}
C {lab_pin.sym} 1280 680 0 0 {name=p62 lab=stage2n}
C {lab_pin.sym} 1320 710 0 1 {name=p63 lab=vss}
C {lab_pin.sym} 1320 680 0 1 {name=p64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 520 0 0 {name=MP4n l=0.13u w=14u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 490 0 1 {name=p65 lab=vdd}
C {lab_pin.sym} 1880 520 0 0 {name=p66 lab=stage3n}
C {lab_pin.sym} 1920 550 0 1 {name=p67 lab=outn}
C {lab_pin.sym} 1920 520 0 1 {name=p68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 680 0 0 {name=MN4n l=0.13u w=9.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 650 0 1 {name=p69 lab=outn}
C {lab_pin.sym} 1880 680 0 0 {name=p70 lab=stage3n}
C {lab_pin.sym} 1920 710 0 1 {name=p71 lab=vss}
C {lab_pin.sym} 1920 680 0 1 {name=p72 lab=vss}
T {stage 2 latch} 660 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1220 0 0 {name=MPL2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1190 0 1 {name=p73 lab=vdd}
C {lab_pin.sym} 680 1220 0 0 {name=p74 lab=stage2p}
C {lab_pin.sym} 720 1250 0 1 {name=p75 lab=stage2n}
C {lab_pin.sym} 720 1220 0 1 {name=p76 lab=vdd}
T {a tenth of stage 2, keeps edges fast} 790 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1380 0 0 {name=MNL2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1350 0 1 {name=p77 lab=stage2n}
C {lab_pin.sym} 680 1380 0 0 {name=p78 lab=stage2p}
C {lab_pin.sym} 720 1410 0 1 {name=p79 lab=vss}
C {lab_pin.sym} 720 1380 0 1 {name=p80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1220 0 0 {name=MPL2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1190 0 1 {name=p81 lab=vdd}
C {lab_pin.sym} 2480 1220 0 0 {name=p82 lab=stage2n}
C {lab_pin.sym} 2520 1250 0 1 {name=p83 lab=stage2p}
C {lab_pin.sym} 2520 1220 0 1 {name=p84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1380 0 0 {name=MNL2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1350 0 1 {name=p85 lab=stage2p}
C {lab_pin.sym} 2480 1380 0 0 {name=p86 lab=stage2n}
C {lab_pin.sym} 2520 1410 0 1 {name=p87 lab=vss}
C {lab_pin.sym} 2520 1380 0 1 {name=p88 lab=vss}
T {stage 3 latch} 1260 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1220 0 0 {name=MPL3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1190 0 1 {name=p89 lab=vdd}
C {lab_pin.sym} 1280 1220 0 0 {name=p90 lab=stage3p}
C {lab_pin.sym} 1320 1250 0 1 {name=p91 lab=stage3n}
C {lab_pin.sym} 1320 1220 0 1 {name=p92 lab=vdd}
T {a tenth of stage 3} 1390 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1380 0 0 {name=MNL3p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1350 0 1 {name=p93 lab=stage3n}
C {lab_pin.sym} 1280 1380 0 0 {name=p94 lab=stage3p}
C {lab_pin.sym} 1320 1410 0 1 {name=p95 lab=vss}
C {lab_pin.sym} 1320 1380 0 1 {name=p96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1220 0 0 {name=MPL3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 1190 0 1 {name=p97 lab=vdd}
C {lab_pin.sym} 3080 1220 0 0 {name=p98 lab=stage3n}
C {lab_pin.sym} 3120 1250 0 1 {name=p99 lab=stage3p}
C {lab_pin.sym} 3120 1220 0 1 {name=p100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1380 0 0 {name=MNL3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1350 0 1 {name=p101 lab=stage3p}
C {lab_pin.sym} 3080 1380 0 0 {name=p102 lab=stage3n}
C {lab_pin.sym} 3120 1410 0 1 {name=p103 lab=vss}
C {lab_pin.sym} 3120 1380 0 1 {name=p104 lab=vss}
