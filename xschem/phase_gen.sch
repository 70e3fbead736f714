v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -480 0 0 {name=p2 lab=RUN}
C {opin.sym} -560 -500 0 0 {name=p3 lab=P1}
C {opin.sym} -660 -500 0 0 {name=p10 lab=P1B}
C {opin.sym} -560 -480 0 0 {name=p4 lab=P1E}
C {opin.sym} -660 -480 0 0 {name=p11 lab=P1EB}
C {opin.sym} -560 -460 0 0 {name=p5 lab=P2}
C {opin.sym} -660 -460 0 0 {name=p12 lab=P2B}
C {opin.sym} -560 -440 0 0 {name=p6 lab=P2E}
C {opin.sym} -660 -440 0 0 {name=p13 lab=P2EB}
C {opin.sym} -560 -420 0 0 {name=p7 lab=CKC}
C {iopin.sym} -600 -460 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -440 0 0 {name=p9 lab=VSS}
T {two-phase clock generator} -600 -580 0 0 0.4 0.4 {}
T {phase requests, CLK gated at the first gate} -40 -480 0 0 0.3 0.3 {}
T {tied NAND as inverter, off stack in power-down} -40 -350 0 0 0.2 0.2 {}
C {nand2.sym} 0 -400 0 0 {name=x1}
C {lab_pin.sym} -40 -410 0 0 {name=l1 lab=RUN}
C {lab_pin.sym} -40 -390 0 0 {name=l2 lab=RUN}
C {lab_pin.sym} 40 -400 0 0 {name=l3 lab=run_n}
C {lab_pin.sym} 0 -430 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 0 -370 0 0 {name=l5 lab=VSS}
C {nor2.sym} 200 -400 0 0 {name=x2}
C {lab_pin.sym} 160 -410 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 160 -390 0 0 {name=l7 lab=run_n}
C {lab_pin.sym} 240 -400 0 0 {name=l8 lab=clk_n}
C {lab_pin.sym} 200 -430 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 200 -370 0 0 {name=l10 lab=VSS}
C {nor3.sym} 400 -400 0 0 {name=x3}
C {lab_pin.sym} 360 -420 0 0 {name=l11 lab=P2}
C {lab_pin.sym} 360 -400 0 0 {name=l12 lab=run_n}
C {lab_pin.sym} 360 -380 0 0 {name=l13 lab=clk_n}
C {lab_pin.sym} 440 -400 0 0 {name=l14 lab=request1}
C {lab_pin.sym} 400 -430 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 400 -370 0 0 {name=l16 lab=VSS}
C {nor3.sym} 600 -400 0 0 {name=x4}
C {lab_pin.sym} 560 -420 0 0 {name=l17 lab=P1}
C {lab_pin.sym} 560 -400 0 0 {name=l18 lab=run_n}
C {lab_pin.sym} 560 -380 0 0 {name=l19 lab=CLK}
C {lab_pin.sym} 640 -400 0 0 {name=l20 lab=request2}
C {lab_pin.sym} 600 -430 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 600 -370 0 0 {name=l22 lab=VSS}
T {comparator clock, the inverse of P1 while running} 760 -480 0 0 0.2 0.2 {}
C {nor3.sym} 800 -400 0 0 {name=x5}
C {lab_pin.sym} 760 -420 0 0 {name=l23 lab=P1}
C {lab_pin.sym} 760 -400 0 0 {name=l24 lab=run_n}
C {lab_pin.sym} 760 -380 0 0 {name=l25 lab=CLK}
C {lab_pin.sym} 840 -400 0 0 {name=l26 lab=CKC}
C {lab_pin.sym} 800 -430 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 800 -370 0 0 {name=l28 lab=VSS}
T {phase 1 delay and drivers} -40 -300 0 0 0.3 0.3 {}
T {L = 1.5 um pull-up sets the early-phase lead, L = 8 um pull-down sets the gap, on 10 fF} -40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=request1}
C {lab_pin.sym} 20 -170 0 0 {name=l31 lab=slow1}
C {lab_pin.sym} 20 -200 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M3 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l37 lab=slow1}
C {lab_pin.sym} -20 -60 0 0 {name=l38 lab=request1}
C {lab_pin.sym} 20 -30 0 0 {name=l39 lab=tail1}
C {lab_pin.sym} 20 -60 0 0 {name=l40 lab=VSS}
T {RUN in series keeps the node on an off stack in power-down. No RUN pull-up is needed because run_n already holds request1 low, and one would cut the P1E lead when RUN falls.} 60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M4 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l41 lab=tail1}
C {lab_pin.sym} -20 40 0 0 {name=l42 lab=RUN}
C {lab_pin.sym} 20 70 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 40 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 -100 0 0 {name=C1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -130 0 0 {name=l45 lab=slow1}
C {lab_pin.sym} 240 -70 0 0 {name=l46 lab=VSS}
C {inv.sym} 400 -100 0 0 {name=x6}
C {lab_pin.sym} 360 -100 0 0 {name=l47 lab=slow1}
C {lab_pin.sym} 440 -100 0 0 {name=l48 lab=sharp1}
C {lab_pin.sym} 400 -130 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 400 -70 0 0 {name=l50 lab=VSS}
T {tied NAND, off stack in power-down} 560 -170 0 0 0.2 0.2 {}
C {nand2.sym} 600 -100 0 0 {name=x7}
C {lab_pin.sym} 560 -110 0 0 {name=l51 lab=sharp1}
C {lab_pin.sym} 560 -90 0 0 {name=l52 lab=sharp1}
C {lab_pin.sym} 640 -100 0 0 {name=l53 lab=P1B}
C {lab_pin.sym} 600 -130 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 600 -70 0 0 {name=l55 lab=VSS}
T {driver for 40 fF of switch gates} 760 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M5 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l57 lab=P1B}
C {lab_pin.sym} 820 -170 0 0 {name=l58 lab=P1}
C {lab_pin.sym} 820 -200 0 0 {name=l59 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=M6 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -90 0 0 {name=l60 lab=P1}
C {lab_pin.sym} 780 -60 0 0 {name=l61 lab=P1B}
C {lab_pin.sym} 820 -30 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 820 -60 0 0 {name=l63 lab=VSS}
T {run_n forces P1E low at once when RUN falls, because clk_n falls with it and would let P1E rise again} 960 -230 0 0 0.2 0.2 {}
T {series pull-up keeps P1E rising after P1} 960 -170 0 0 0.2 0.2 {}
C {nor3.sym} 1000 -100 0 0 {name=x8}
C {lab_pin.sym} 960 -120 0 0 {name=l64 lab=P1B}
C {lab_pin.sym} 960 -100 0 0 {name=l65 lab=run_n}
C {lab_pin.sym} 960 -80 0 0 {name=l66 lab=clk_n}
C {lab_pin.sym} 1040 -100 0 0 {name=l115 lab=P1E}
C {lab_pin.sym} 1000 -130 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1000 -70 0 0 {name=l68 lab=VSS}
T {phase 2 delay and drivers} -40 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l70 lab=request2}
C {lab_pin.sym} 20 230 0 0 {name=l71 lab=slow2}
C {lab_pin.sym} 20 200 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M9 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l77 lab=slow2}
C {lab_pin.sym} -20 340 0 0 {name=l78 lab=request2}
C {lab_pin.sym} 20 370 0 0 {name=l79 lab=tail2}
C {lab_pin.sym} 20 340 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M10 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l81 lab=tail2}
C {lab_pin.sym} -20 440 0 0 {name=l82 lab=RUN}
C {lab_pin.sym} 20 470 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 300 0 0 {name=C2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 270 0 0 {name=l85 lab=slow2}
C {lab_pin.sym} 240 330 0 0 {name=l86 lab=VSS}
C {inv.sym} 400 300 0 0 {name=x9}
C {lab_pin.sym} 360 300 0 0 {name=l87 lab=slow2}
C {lab_pin.sym} 440 300 0 0 {name=l88 lab=sharp2}
C {lab_pin.sym} 400 270 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 400 330 0 0 {name=l90 lab=VSS}
C {nand2.sym} 600 300 0 0 {name=x10}
C {lab_pin.sym} 560 290 0 0 {name=l91 lab=sharp2}
C {lab_pin.sym} 560 310 0 0 {name=l92 lab=sharp2}
C {lab_pin.sym} 640 300 0 0 {name=l93 lab=P2B}
C {lab_pin.sym} 600 270 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 600 330 0 0 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M11 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l97 lab=P2B}
C {lab_pin.sym} 820 230 0 0 {name=l98 lab=P2}
C {lab_pin.sym} 820 200 0 0 {name=l99 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 340 0 0 {name=M12 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 310 0 0 {name=l100 lab=P2}
C {lab_pin.sym} 780 340 0 0 {name=l101 lab=P2B}
C {lab_pin.sym} 820 370 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 820 340 0 0 {name=l103 lab=VSS}
C {nor3.sym} 1000 300 0 0 {name=x11}
C {lab_pin.sym} 960 280 0 0 {name=l104 lab=P2B}
C {lab_pin.sym} 960 300 0 0 {name=l105 lab=run_n}
C {lab_pin.sym} 960 320 0 0 {name=l106 lab=CLK}
C {lab_pin.sym} 1040 300 0 0 {name=l116 lab=P2E}
C {lab_pin.sym} 1000 270 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1000 330 0 0 {name=l108 lab=VSS}
T {wire loads} 1180 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -400 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l109 lab=run_n}
C {lab_pin.sym} 1200 -370 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -400 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l111 lab=P1}
C {lab_pin.sym} 1300 -370 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 -400 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 0 {name=l113 lab=P2}
C {lab_pin.sym} 1400 -370 0 0 {name=l114 lab=VSS}
T {early-phase complements for the switches} 1000 -300 0 0 0.3 0.3 {}
C {inv.sym} 1040 -200 0 0 {name=x12}
C {lab_pin.sym} 1000 -200 0 0 {name=l901 lab=P1E}
C {lab_pin.sym} 1080 -200 0 0 {name=l902 lab=P1EB}
C {lab_pin.sym} 1040 -230 0 0 {name=l903 lab=VDD}
C {lab_pin.sym} 1040 -170 0 0 {name=l904 lab=VSS}
C {inv.sym} 1240 -200 0 0 {name=x13}
C {lab_pin.sym} 1200 -200 0 0 {name=l905 lab=P2E}
C {lab_pin.sym} 1280 -200 0 0 {name=l906 lab=P2EB}
C {lab_pin.sym} 1240 -230 0 0 {name=l907 lab=VDD}
C {lab_pin.sym} 1240 -170 0 0 {name=l908 lab=VSS}
