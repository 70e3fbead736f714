v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=C}
C {ipin.sym} -400 -480 0 0 {name=p2 lab=CB}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=RN}
C {opin.sym} -360 -500 0 0 {name=p4 lab=Q}
C {opin.sym} -360 -480 0 0 {name=p5 lab=QB}
C {iopin.sym} -400 -440 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=VSS}
T {toggle flip-flop, rising C, active-low reset} -400 -600 0 0 0.3 0.3 {}
T {clocks come in both polarities from the previous stage} -400 -570 0 0 0.2 0.2 {}
T {master latch, reset here} -40 -480 0 0 0.3 0.3 {}
C {nand2.sym} 0 -400 0 0 {name=x1}
C {lab_pin.sym} -40 -410 0 0 {name=l1 lab=m}
C {lab_pin.sym} -40 -390 0 0 {name=l2 lab=RN}
C {lab_pin.sym} 40 -400 0 0 {name=l3 lab=mb}
C {lab_pin.sym} 0 -430 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 0 -370 0 0 {name=l5 lab=VSS}
C {inv.sym} 200 -400 0 0 {name=x2}
C {lab_pin.sym} 160 -400 0 0 {name=l6 lab=mb}
C {lab_pin.sym} 240 -400 0 0 {name=l7 lab=mf}
C {lab_pin.sym} 200 -430 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 200 -370 0 0 {name=l9 lab=VSS}
T {slave latch} 360 -480 0 0 0.3 0.3 {}
T {no reset needed: C is high during reset, so the slave copies the reset master} 360 -460 0 0 0.2 0.2 {}
C {inv.sym} 400 -400 0 0 {name=x3}
C {lab_pin.sym} 360 -400 0 0 {name=l10 lab=s}
C {lab_pin.sym} 440 -400 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 400 -430 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 400 -370 0 0 {name=l13 lab=VSS}
C {inv.sym} 600 -400 0 0 {name=x4}
C {lab_pin.sym} 560 -400 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 640 -400 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 600 -430 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 600 -370 0 0 {name=l17 lab=VSS}
T {transmission gates, minimum width, NMOS at L = 0.13 um for low leakage} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l18 lab=QB}
C {lab_pin.sym} -20 -200 0 0 {name=l19 lab=C}
C {lab_pin.sym} 20 -170 0 0 {name=l20 lab=m}
C {lab_pin.sym} 20 -200 0 0 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l22 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l23 lab=CB}
C {lab_pin.sym} 20 30 0 0 {name=l24 lab=QB}
C {lab_pin.sym} 20 0 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M3 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l26 lab=mf}
C {lab_pin.sym} 180 -200 0 0 {name=l27 lab=CB}
C {lab_pin.sym} 220 -170 0 0 {name=l28 lab=m}
C {lab_pin.sym} 220 -200 0 0 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l30 lab=m}
C {lab_pin.sym} 180 0 0 0 {name=l31 lab=C}
C {lab_pin.sym} 220 30 0 0 {name=l32 lab=mf}
C {lab_pin.sym} 220 0 0 0 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M5 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 380 -200 0 0 {name=l35 lab=CB}
C {lab_pin.sym} 420 -170 0 0 {name=l36 lab=s}
C {lab_pin.sym} 420 -200 0 0 {name=l37 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l38 lab=s}
C {lab_pin.sym} 380 0 0 0 {name=l39 lab=C}
C {lab_pin.sym} 420 30 0 0 {name=l40 lab=mb}
C {lab_pin.sym} 420 0 0 0 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M7 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l42 lab=QB}
C {lab_pin.sym} 580 -200 0 0 {name=l43 lab=C}
C {lab_pin.sym} 620 -170 0 0 {name=l44 lab=s}
C {lab_pin.sym} 620 -200 0 0 {name=l45 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l46 lab=s}
C {lab_pin.sym} 580 0 0 0 {name=l47 lab=CB}
C {lab_pin.sym} 620 30 0 0 {name=l48 lab=QB}
C {lab_pin.sym} 620 0 0 0 {name=l49 lab=VSS}
