v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-phase clock generator} -600 -580 0 0 0.4 0.4 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -480 0 0 {name=p2 lab=RUN}
C {opin.sym} -560 -460 0 0 {name=p3 lab=P1}
C {opin.sym} -560 -440 0 0 {name=p4 lab=P1B}
C {opin.sym} -560 -420 0 0 {name=p5 lab=P1E}
C {opin.sym} -560 -400 0 0 {name=p6 lab=P1EB}
C {opin.sym} -560 -380 0 0 {name=p7 lab=P2}
C {opin.sym} -560 -360 0 0 {name=p8 lab=P2B}
C {opin.sym} -560 -340 0 0 {name=p9 lab=P2E}
C {opin.sym} -560 -320 0 0 {name=p10 lab=P2EB}
C {opin.sym} -560 -300 0 0 {name=p11 lab=CKC}
C {iopin.sym} -600 -280 0 0 {name=p12 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p13 lab=VSS}
T {CLK gated by RUN at the first gates} 0 -360 0 0 0.3 0.3 {}
C {inv.sym} 0 -300 0 0 {name=x1}
C {lab_pin.sym} -40 -300 0 0 {name=l1 lab=RUN}
C {lab_pin.sym} 40 -300 0 0 {name=l2 lab=run_n}
C {lab_pin.sym} 0 -330 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 0 -270 0 0 {name=l4 lab=VSS}
C {nand2.sym} 200 -300 0 0 {name=x2}
C {lab_pin.sym} 160 -310 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 160 -290 0 0 {name=l6 lab=RUN}
C {lab_pin.sym} 240 -300 0 0 {name=l7 lab=clk_n}
C {lab_pin.sym} 200 -330 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 200 -270 0 0 {name=l9 lab=VSS}
C {nor2.sym} 400 -300 0 0 {name=x3}
C {lab_pin.sym} 360 -310 0 0 {name=l10 lab=clk_n}
C {lab_pin.sym} 360 -290 0 0 {name=l11 lab=P2}
C {lab_pin.sym} 440 -300 0 0 {name=l12 lab=start1}
C {lab_pin.sym} 400 -330 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 400 -270 0 0 {name=l14 lab=VSS}
T {phase 2 request, also the comparator clock} 560 -380 0 0 0.2 0.2 {}
C {nor3.sym} 600 -300 0 0 {name=x4}
C {lab_pin.sym} 560 -320 0 0 {name=l15 lab=CLK}
C {lab_pin.sym} 560 -300 0 0 {name=l16 lab=run_n}
C {lab_pin.sym} 560 -280 0 0 {name=l17 lab=P1}
C {lab_pin.sym} 640 -300 0 0 {name=l18 lab=CKC}
C {lab_pin.sym} 600 -330 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 600 -270 0 0 {name=l20 lab=VSS}
T {phase 1 drivers} 0 -160 0 0 0.3 0.3 {}
C {inv.sym} 0 -100 0 0 {name=x5}
C {lab_pin.sym} -40 -100 0 0 {name=l21 lab=start1}
C {lab_pin.sym} 40 -100 0 0 {name=l22 lab=P1EB}
C {lab_pin.sym} 0 -130 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 0 -70 0 0 {name=l24 lab=VSS}
C {inv.sym} 200 -100 0 0 {name=x6}
C {lab_pin.sym} 160 -100 0 0 {name=l25 lab=P1EB}
C {lab_pin.sym} 240 -100 0 0 {name=l26 lab=P1E}
C {lab_pin.sym} 200 -130 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 200 -70 0 0 {name=l28 lab=VSS}
T {Slow pair. The long PMOS sets the early lead and most of the gap. The NMOS stays at 0.13 um because a long NMOS leaks more. The P1 pull-up is 4.5 um to keep 5 ns of non-overlap at ff, 1.32 V, -40 C.} 400 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M1 l=3.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l30 lab=P1E}
C {lab_pin.sym} 420 -70 0 0 {name=l31 lab=P1B}
C {lab_pin.sym} 420 -100 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l33 lab=P1B}
C {lab_pin.sym} 580 -100 0 0 {name=l34 lab=P1E}
C {lab_pin.sym} 620 -70 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M3 l=4.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l38 lab=P1B}
C {lab_pin.sym} 820 -70 0 0 {name=l39 lab=P1}
C {lab_pin.sym} 820 -100 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l41 lab=P1}
C {lab_pin.sym} 980 -100 0 0 {name=l42 lab=P1B}
C {lab_pin.sym} 1020 -70 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 -100 0 0 {name=l44 lab=VSS}
T {phase 2 drivers} 0 40 0 0 0.3 0.3 {}
C {inv.sym} 0 100 0 0 {name=x7}
C {lab_pin.sym} -40 100 0 0 {name=l45 lab=CKC}
C {lab_pin.sym} 40 100 0 0 {name=l46 lab=P2EB}
C {lab_pin.sym} 0 70 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 0 130 0 0 {name=l48 lab=VSS}
C {inv.sym} 200 100 0 0 {name=x8}
C {lab_pin.sym} 160 100 0 0 {name=l49 lab=P2EB}
C {lab_pin.sym} 240 100 0 0 {name=l50 lab=P2E}
C {lab_pin.sym} 200 70 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 200 130 0 0 {name=l52 lab=VSS}
T {Slow pair. The long PMOS sets the early lead and most of the gap. The NMOS stays at 0.13 um because a long NMOS leaks more.} 400 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M5 l=3.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l54 lab=P2E}
C {lab_pin.sym} 420 130 0 0 {name=l55 lab=P2B}
C {lab_pin.sym} 420 100 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l57 lab=P2B}
C {lab_pin.sym} 580 100 0 0 {name=l58 lab=P2E}
C {lab_pin.sym} 620 130 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=M7 l=3.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 780 100 0 0 {name=l62 lab=P2B}
C {lab_pin.sym} 820 130 0 0 {name=l63 lab=P2}
C {lab_pin.sym} 820 100 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l65 lab=P2}
C {lab_pin.sym} 980 100 0 0 {name=l66 lab=P2B}
C {lab_pin.sym} 1020 130 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1020 100 0 0 {name=l68 lab=VSS}
T {wire loads} 0 240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l69 lab=clk_n}
C {lab_pin.sym} 0 330 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 300 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l71 lab=run_n}
C {lab_pin.sym} 100 330 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 300 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l73 lab=start1}
C {lab_pin.sym} 200 330 0 0 {name=l74 lab=VSS}
