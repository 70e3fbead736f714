v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=C}
C {opin.sym} -160 -200 0 0 {name=p4 lab=Y}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p6 lab=VSS}
T {series PMOS left at 0.3 um: the stack leaks less, and no use needs a fast rise} 160 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=M1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=top}
C {lab_pin.sym} 20 -260 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l5 lab=top}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=B}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 20 -160 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l9 lab=mid}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=C}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 20 -60 0 0 {name=l12 lab=VDD}
T {minimum width, L = 0.13 um because a short NMOS leaks least} 160 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l14 lab=A}
C {lab_pin.sym} 20 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 30 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 100 60 0 0 {name=l18 lab=B}
C {lab_pin.sym} 140 90 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 140 60 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 220 60 0 0 {name=l22 lab=C}
C {lab_pin.sym} 260 90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 260 60 0 0 {name=l24 lab=VSS}
T {stack node loads} 300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 320 -230 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 320 -260 0 0 {name=lc1a lab=top}
C {lab_pin.sym} 320 -200 0 0 {name=lc1b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 -230 0 0 {name=C2 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 420 -260 0 0 {name=lc2a lab=mid}
C {lab_pin.sym} 420 -200 0 0 {name=lc2b lab=VSS}
