v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {opin.sym} -160 -200 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -170 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -150 0 0 {name=p4 lab=VSS}
T {PMOS doubled for balanced edges, NMOS at L = 0.13 um because a short NMOS leaks least} -200 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
