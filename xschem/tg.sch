v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=ENB}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
T {small and short: about 0.4 fF of channel charge on the signal nodes; 0.15 um width gives NaN under the kit mismatch models} -200 -260 0 0 0.3 0.3 {}
T {equal widths, so the two charges roughly cancel at mid-rail} -200 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 120 30 0 0 {name=l7 lab=B}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=VDD}
