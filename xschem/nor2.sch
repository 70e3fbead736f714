v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=B}
C {opin.sym} -160 -200 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 -160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=VSS}
T {series PMOS pair, twice the single pull-up width} 160 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=B}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=VDD}
T {minimum width. L stays at 0.3 um, because at 0.13 um the operating point of the whole macro failed in power-down.} 160 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 90 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 0 {name=M4 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 100 60 0 0 {name=l14 lab=B}
C {lab_pin.sym} 140 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 140 60 0 0 {name=l16 lab=VSS}
T {stack node load} 300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 320 -130 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 320 -160 0 0 {name=lc1a lab=mid}
C {lab_pin.sym} 320 -100 0 0 {name=lc1b lab=VSS}
