v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=DB}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=P2}
C {opin.sym} -260 -240 0 0 {name=p4 lab=SELP}
C {opin.sym} -360 -240 0 0 {name=p8 lab=SELPB}
C {opin.sym} -260 -220 0 0 {name=p5 lab=SELN}
C {opin.sym} -360 -220 0 0 {name=p9 lab=SELNB}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=VSS}
T {AND as NAND and inverter, so D = DB = 0 keeps both selects low} -40 -180 0 0 0.3 0.3 {}
T {with D and P2 low each NAND output sits on two off NMOS in series} -40 60 0 0 0.3 0.3 {}
C {nand2.sym} 0 -100 0 0 {name=x1}
C {lab_pin.sym} -40 -110 0 0 {name=l1 lab=D}
C {lab_pin.sym} -40 -90 0 0 {name=l2 lab=P2}
C {lab_pin.sym} 40 -100 0 0 {name=l3 lab=SELPB}
C {lab_pin.sym} 0 -130 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 0 -70 0 0 {name=l5 lab=VSS}
C {inv.sym} 120 -100 0 0 {name=x2}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=SELPB}
C {lab_pin.sym} 160 -100 0 0 {name=l7 lab=SELP}
C {lab_pin.sym} 120 -130 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 120 -70 0 0 {name=l9 lab=VSS}
C {nand2.sym} 0 0 0 0 {name=x3}
C {lab_pin.sym} -40 -10 0 0 {name=l10 lab=DB}
C {lab_pin.sym} -40 10 0 0 {name=l11 lab=P2}
C {lab_pin.sym} 40 0 0 0 {name=l12 lab=SELNB}
C {lab_pin.sym} 0 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l14 lab=VSS}
C {inv.sym} 120 0 0 0 {name=x4}
C {lab_pin.sym} 80 0 0 0 {name=l15 lab=SELNB}
C {lab_pin.sym} 160 0 0 0 {name=l16 lab=SELN}
C {lab_pin.sym} 120 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 120 30 0 0 {name=l18 lab=VSS}
