v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=C}
C {ipin.sym} -400 -480 0 0 {name=p2 lab=CB}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=R}
C {opin.sym} -360 -440 0 0 {name=p4 lab=Q}
C {opin.sym} -360 -420 0 0 {name=p5 lab=QB}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=VSS}
T {toggle flip-flop, rising C, reset by R} -400 -600 0 0 0.3 0.3 {}
T {master, written from Q while C is low} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=CB}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 0 {name=l5 lab=a}
C {lab_pin.sym} 80 -300 0 0 {name=l6 lab=C}
C {lab_pin.sym} 120 -330 0 0 {name=l7 lab=Q}
C {lab_pin.sym} 120 -300 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l9 lab=ab}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=a}
C {lab_pin.sym} 220 -330 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -300 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l13 lab=ab}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=a}
C {lab_pin.sym} 320 -270 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -300 0 0 {name=l16 lab=VSS}
T {long PMOS so that the slave keeper can pull a low} 400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l17 lab=a}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=ab}
C {lab_pin.sym} 420 -330 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -300 0 0 {name=l20 lab=VDD}
T {pull-down cut while C is low, so Q can pull a high} 500 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l21 lab=a}
C {lab_pin.sym} 480 -300 0 0 {name=l22 lab=C}
C {lab_pin.sym} 520 -270 0 0 {name=l23 lab=j}
C {lab_pin.sym} 520 -300 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l25 lab=j}
C {lab_pin.sym} 580 -300 0 0 {name=l26 lab=ab}
C {lab_pin.sym} 620 -270 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 -300 0 0 {name=l28 lab=VSS}
T {reset} 700 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l29 lab=a}
C {lab_pin.sym} 680 -300 0 0 {name=l30 lab=R}
C {lab_pin.sym} 720 -270 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 720 -300 0 0 {name=l32 lab=VSS}
T {slave, written from ab while C is high} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l33 lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=C}
C {lab_pin.sym} 20 30 0 0 {name=l35 lab=ab}
C {lab_pin.sym} 20 0 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M10 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l37 lab=Q}
C {lab_pin.sym} 80 0 0 0 {name=l38 lab=CB}
C {lab_pin.sym} 120 -30 0 0 {name=l39 lab=ab}
C {lab_pin.sym} 120 0 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M11 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l41 lab=QB}
C {lab_pin.sym} 180 0 0 0 {name=l42 lab=Q}
C {lab_pin.sym} 220 -30 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l45 lab=QB}
C {lab_pin.sym} 280 0 0 0 {name=l46 lab=Q}
C {lab_pin.sym} 320 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M13 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 380 0 0 0 {name=l50 lab=QB}
C {lab_pin.sym} 420 -30 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l52 lab=VDD}
T {pull-down cut while C is high, so ab can pull Q high} 500 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l53 lab=Q}
C {lab_pin.sym} 480 0 0 0 {name=l54 lab=CB}
C {lab_pin.sym} 520 30 0 0 {name=l55 lab=k}
C {lab_pin.sym} 520 0 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l57 lab=k}
C {lab_pin.sym} 580 0 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 620 30 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l60 lab=VSS}
T {stack nodes} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l61 lab=j}
C {lab_pin.sym} 0 230 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 200 0 0 {name=C2 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l63 lab=k}
C {lab_pin.sym} 100 230 0 0 {name=l64 lab=VSS}
T {10 fF MIM on each latch node. Regeneration then takes about a nanosecond, slow enough for the simulator's steps to follow at reltol = 1e-3: with about 1 fF a step across the clock edge let Newton settle on the other state and the counter released the loop after 2 cycles.} 0 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 360 0 0 {name=C3 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l65 lab=a}
C {lab_pin.sym} 0 390 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 360 0 0 {name=C4 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 330 0 0 {name=l67 lab=ab}
C {lab_pin.sym} 100 390 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 360 0 0 {name=C5 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 330 0 0 {name=l69 lab=Q}
C {lab_pin.sym} 200 390 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 360 0 0 {name=C6 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 330 0 0 {name=l71 lab=QB}
C {lab_pin.sym} 300 390 0 0 {name=l72 lab=VSS}
