v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wake-up control} -600 -580 0 0 0.4 0.4 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -480 0 0 {name=p2 lab=PD}
C {opin.sym} -560 -460 0 0 {name=p3 lab=RUN}
C {opin.sym} -560 -440 0 0 {name=p4 lab=HOLD}
C {iopin.sym} -600 -420 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=VSS}
T {reset and clock gate, ck0 high in power-down and while running} 0 -360 0 0 0.3 0.3 {}
T {PD sits at the supply end of the stack so that CLK moves no stack node in power-down.} 200 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l1 lab=g1}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 220 -330 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -300 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l5 lab=g2}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=RUN}
C {lab_pin.sym} 320 -330 0 0 {name=l7 lab=g1}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l9 lab=ck0b}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 420 -330 0 0 {name=l11 lab=g2}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l13 lab=ck0b}
C {lab_pin.sym} 480 -300 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 520 -270 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 520 -300 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l17 lab=ck0b}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=RUN}
C {lab_pin.sym} 620 -270 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 -300 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l21 lab=ck0b}
C {lab_pin.sym} 680 -300 0 0 {name=l22 lab=CLK}
C {lab_pin.sym} 720 -270 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 720 -300 0 0 {name=l24 lab=VSS}
C {inv.sym} 850 -300 0 0 {name=x1}
C {lab_pin.sym} 810 -300 0 0 {name=l25 lab=ck0b}
C {lab_pin.sym} 890 -300 0 0 {name=l26 lab=ck0}
C {lab_pin.sym} 850 -330 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 850 -270 0 0 {name=l28 lab=VSS}
T {ripple counter of rising CLK edges, b0 to b2 high after reset} 0 -160 0 0 0.3 0.3 {}
T {PD falling can only make ck0 fall, so the first count is the first full rising CLK edge in either phase.} 0 -190 0 0 0.2 0.2 {}
C {toggle.sym} 0 -100 0 0 {name=x2}
C {lab_pin.sym} -40 -120 0 0 {name=l29 lab=ck0}
C {lab_pin.sym} -40 -100 0 0 {name=l30 lab=ck0b}
C {lab_pin.sym} -40 -80 0 0 {name=l31 lab=PD}
C {lab_pin.sym} 40 -120 0 0 {name=l32 lab=b0}
C {lab_pin.sym} 40 -80 0 0 {name=l33 lab=bb0}
C {lab_pin.sym} 0 -140 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 0 -60 0 0 {name=l35 lab=VSS}
C {toggle.sym} 200 -100 0 0 {name=x3}
C {lab_pin.sym} 160 -120 0 0 {name=l36 lab=b0}
C {lab_pin.sym} 160 -100 0 0 {name=l37 lab=bb0}
C {lab_pin.sym} 160 -80 0 0 {name=l38 lab=PD}
C {lab_pin.sym} 240 -120 0 0 {name=l39 lab=b1}
C {lab_pin.sym} 240 -80 0 0 {name=l40 lab=bb1}
C {lab_pin.sym} 200 -140 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 200 -60 0 0 {name=l42 lab=VSS}
C {toggle.sym} 400 -100 0 0 {name=x4}
C {lab_pin.sym} 360 -120 0 0 {name=l43 lab=b1}
C {lab_pin.sym} 360 -100 0 0 {name=l44 lab=bb1}
C {lab_pin.sym} 360 -80 0 0 {name=l45 lab=PD}
C {lab_pin.sym} 440 -120 0 0 {name=l46 lab=b2}
C {lab_pin.sym} 440 -80 0 0 {name=l47 lab=bb2}
C {lab_pin.sym} 400 -140 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 400 -60 0 0 {name=l49 lab=VSS}
T {count-of-eight flag, set at 4 and cleared by PD} 0 40 0 0 0.3 0.3 {}
T {The three bits wrap at the eighth edge, so this flag tells 8 from 0. The set device overpowers the narrow keeper PMOS.} 0 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l50 lab=armb}
C {lab_pin.sym} -20 150 0 0 {name=l51 lab=bb2}
C {lab_pin.sym} 20 180 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=M8 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 180 0 0 {name=l54 lab=arm}
C {lab_pin.sym} 80 150 0 0 {name=l55 lab=armb}
C {lab_pin.sym} 120 120 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 120 150 0 0 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l58 lab=arm}
C {lab_pin.sym} 180 150 0 0 {name=l59 lab=armb}
C {lab_pin.sym} 220 180 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 220 150 0 0 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=M10 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 180 0 0 {name=l62 lab=armb}
C {lab_pin.sym} 280 150 0 0 {name=l63 lab=arm}
C {lab_pin.sym} 320 120 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 320 150 0 0 {name=l65 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l66 lab=armb}
C {lab_pin.sym} 380 150 0 0 {name=l67 lab=arm}
C {lab_pin.sym} 420 180 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 420 150 0 0 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l70 lab=arm}
C {lab_pin.sym} 480 150 0 0 {name=l71 lab=PD}
C {lab_pin.sym} 520 180 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 520 150 0 0 {name=l73 lab=VSS}
T {run decode, count of 9 after the wrap} 0 260 0 0 0.3 0.3 {}
T {ck0 stops once RUN is high, so the count stays at 9 until PD.} 0 290 0 0 0.2 0.2 {}
T {Series NMOS are wider for the HOLD load. bb0, the last input to change, is placed at the bottom of the stack.} 0 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 370 0 0 {name=M13 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 400 0 0 {name=l74 lab=HOLD}
C {lab_pin.sym} -20 370 0 0 {name=l75 lab=arm}
C {lab_pin.sym} 20 340 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 20 370 0 0 {name=l77 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 370 0 0 {name=M14 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 400 0 0 {name=l78 lab=HOLD}
C {lab_pin.sym} 80 370 0 0 {name=l79 lab=b2}
C {lab_pin.sym} 120 340 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 120 370 0 0 {name=l81 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 370 0 0 {name=M15 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 400 0 0 {name=l82 lab=HOLD}
C {lab_pin.sym} 180 370 0 0 {name=l83 lab=bb0}
C {lab_pin.sym} 220 340 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 220 370 0 0 {name=l85 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 370 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 340 0 0 {name=l86 lab=HOLD}
C {lab_pin.sym} 280 370 0 0 {name=l87 lab=arm}
C {lab_pin.sym} 320 400 0 0 {name=l88 lab=d1}
C {lab_pin.sym} 320 370 0 0 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 370 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 340 0 0 {name=l90 lab=d1}
C {lab_pin.sym} 380 370 0 0 {name=l91 lab=b2}
C {lab_pin.sym} 420 400 0 0 {name=l92 lab=d2}
C {lab_pin.sym} 420 370 0 0 {name=l93 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 370 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 340 0 0 {name=l94 lab=d2}
C {lab_pin.sym} 480 370 0 0 {name=l95 lab=bb0}
C {lab_pin.sym} 520 400 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 520 370 0 0 {name=l97 lab=VSS}
C {inv.sym} 650 370 0 0 {name=x5}
C {lab_pin.sym} 610 370 0 0 {name=l98 lab=HOLD}
C {lab_pin.sym} 690 370 0 0 {name=l99 lab=RUN}
C {lab_pin.sym} 650 340 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 650 400 0 0 {name=l101 lab=VSS}
T {stack nodes and wire loads} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 540 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 0 510 0 0 {name=l102 lab=g1}
C {lab_pin.sym} 0 570 0 0 {name=l103 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 540 0 0 {name=C2 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 100 510 0 0 {name=l104 lab=g2}
C {lab_pin.sym} 100 570 0 0 {name=l105 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 540 0 0 {name=C3 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 200 510 0 0 {name=l106 lab=d1}
C {lab_pin.sym} 200 570 0 0 {name=l107 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 540 0 0 {name=C4 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 300 510 0 0 {name=l108 lab=d2}
C {lab_pin.sym} 300 570 0 0 {name=l109 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 540 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 510 0 0 {name=l110 lab=ck0}
C {lab_pin.sym} 400 570 0 0 {name=l111 lab=VSS}
T {1 fF on ck0b: without it the logic bench stopped with 'timestep too small' 0.3 ns into a CLK rise at ff, 1.08 V, 85 C.} 500 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 540 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 510 0 0 {name=l112 lab=ck0b}
C {lab_pin.sym} 500 570 0 0 {name=l113 lab=VSS}
T {10 fF MIM on arm and armb, as on the toggle latch nodes, so that no long step flips the flag} 700 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 540 0 0 {name=C7 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 510 0 0 {name=l114 lab=arm}
C {lab_pin.sym} 700 570 0 0 {name=l115 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 540 0 0 {name=C8 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 510 0 0 {name=l116 lab=armb}
C {lab_pin.sym} 800 570 0 0 {name=l117 lab=VSS}
