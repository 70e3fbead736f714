v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=PD}
C {opin.sym} -340 -300 0 0 {name=p3 lab=VBN}
C {iopin.sym} -400 -260 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}

T {local power-down enable} -400 -160 0 0 0.3 0.3 {}
C {inv.sym} -320 -100 0 0 {name=x1}
C {lab_pin.sym} -360 -100 0 0 {name=l1 lab=PD}
C {lab_pin.sym} -280 -100 0 0 {name=l2 lab=PDB}
C {lab_pin.sym} -320 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -320 -70 0 0 {name=l4 lab=VSS}

T {Two switches in series open the IBIAS path, because the pin sits at VDD in power-down.} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -240 0 0 {name=M1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 80 -240 0 0 {name=l6 lab=PDB}
C {lab_pin.sym} 120 -210 0 0 {name=l7 lab=stack}
C {lab_pin.sym} 120 -240 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -140 0 0 {name=M2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -170 0 0 {name=l9 lab=stack}
C {lab_pin.sym} 80 -140 0 0 {name=l10 lab=PDB}
C {lab_pin.sym} 120 -110 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 120 -140 0 0 {name=l12 lab=VSS}

T {mirror diode, unit 1/4 um finger of the ota tails} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 80 40 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 120 70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 120 40 0 0 {name=l16 lab=VSS}

T {power-down clamp} 300 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=M4 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 380 40 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 420 70 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 40 0 0 {name=l20 lab=VSS}

T {wire load of the VBN route} 600 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 700 40 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 10 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 700 70 0 0 {name=l22 lab=VSS}
