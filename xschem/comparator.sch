v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=V2P}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=V2N}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=CKC}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=HOLD}
C {opin.sym} -560 -320 0 0 {name=p5 lab=D}
C {opin.sym} -560 -300 0 0 {name=p6 lab=DB}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=VSS}
T {reset PMOS, minimum size, CKC low precharges all four nodes} -360 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -340 -200 0 0 {name=l2 lab=CKC}
C {lab_pin.sym} -300 -170 0 0 {name=l3 lab=xn}
C {lab_pin.sym} -300 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -220 -200 0 0 {name=l6 lab=CKC}
C {lab_pin.sym} -180 -170 0 0 {name=l7 lab=outn}
C {lab_pin.sym} -180 -200 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=CKC}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 300 -200 0 0 {name=l14 lab=CKC}
C {lab_pin.sym} 340 -170 0 0 {name=l15 lab=xp}
C {lab_pin.sym} 340 -200 0 0 {name=l16 lab=VDD}
T {latch pairs at L = 0.3 um, small for low node capacitance} -100 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -200 0 0 {name=M5 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -100 -200 0 0 {name=l18 lab=outp}
C {lab_pin.sym} -60 -170 0 0 {name=l19 lab=outn}
C {lab_pin.sym} -60 -200 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -200 0 0 {name=M6 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 60 -200 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 100 -170 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 100 -200 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -60 0 0 {name=M3 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -90 0 0 {name=l25 lab=outn}
C {lab_pin.sym} -100 -60 0 0 {name=l26 lab=outp}
C {lab_pin.sym} -60 -30 0 0 {name=l27 lab=xn}
C {lab_pin.sym} -60 -60 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -60 0 0 {name=M4 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -90 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 60 -60 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 100 -30 0 0 {name=l31 lab=xp}
C {lab_pin.sym} 100 -60 0 0 {name=l32 lab=VSS}
T {input pair, W*L = 0.8 um2 for 10 fF input load and 6 mV offset sigma} 160 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 80 0 0 {name=M1 l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 50 0 0 {name=l33 lab=xn}
C {lab_pin.sym} -100 80 0 0 {name=l34 lab=V2P}
C {lab_pin.sym} -60 110 0 0 {name=l35 lab=tail}
C {lab_pin.sym} -60 80 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 80 0 0 {name=M2 l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 50 0 0 {name=l37 lab=xp}
C {lab_pin.sym} 60 80 0 0 {name=l38 lab=V2N}
C {lab_pin.sym} 100 110 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 100 80 0 0 {name=l40 lab=VSS}
T {tail at L = 0.13 um and narrow, since a short NMOS leaks least in power-down} 60 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l41 lab=tail}
C {lab_pin.sym} -20 220 0 0 {name=l42 lab=CKC}
C {lab_pin.sym} 20 250 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l44 lab=VSS}
T {Equal inverters give each StrongARM output one gate load whatever bit the latch stores, to avoid hysteresis} 360 -480 0 0 0.2 0.2 {}
C {inv.sym} 400 -380 0 0 {name=x1}
C {lab_pin.sym} 360 -380 0 0 {name=l87 lab=outn}
C {lab_pin.sym} 440 -380 0 0 {name=l88 lab=set}
C {lab_pin.sym} 400 -410 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 400 -350 0 0 {name=l90 lab=VSS}
C {inv.sym} 400 -280 0 0 {name=x2}
C {lab_pin.sym} 360 -280 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 440 -280 0 0 {name=l92 lab=clear}
C {lab_pin.sym} 400 -310 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 400 -250 0 0 {name=l94 lab=VSS}
T {NOR SR latch, holds through reset} 360 -220 0 0 0.3 0.3 {}
C {nor2.sym} 400 -150 0 0 {name=x5}
C {lab_pin.sym} 360 -160 0 0 {name=l63 lab=set}
C {lab_pin.sym} 360 -140 0 0 {name=l64 lab=q}
C {lab_pin.sym} 440 -150 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 400 -180 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 400 -120 0 0 {name=l67 lab=VSS}
C {nor2.sym} 400 -50 0 0 {name=x6}
C {lab_pin.sym} 360 -60 0 0 {name=l68 lab=clear}
C {lab_pin.sym} 360 -40 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 440 -50 0 0 {name=l70 lab=q}
C {lab_pin.sym} 400 -80 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 400 -20 0 0 {name=l72 lab=VSS}
T {HOLD forces D = DB = 0} 560 -220 0 0 0.3 0.3 {}
T {HOLD presets qb = 0, so the latch has a defined state in power-down and no metastable operating point} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 380 100 0 0 {name=l84 lab=HOLD}
C {lab_pin.sym} 420 130 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l86 lab=VSS}
C {nor3.sym} 600 -150 0 0 {name=x7}
C {lab_pin.sym} 560 -170 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 560 -150 0 0 {name=l74 lab=HOLD}
C {lab_pin.sym} 560 -130 0 0 {name=l105 lab=DB}
C {lab_pin.sym} 640 -150 0 0 {name=l75 lab=D}
C {lab_pin.sym} 600 -180 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 600 -120 0 0 {name=l77 lab=VSS}
C {nor3.sym} 600 -50 0 0 {name=x8}
C {lab_pin.sym} 560 -70 0 0 {name=l78 lab=q}
C {lab_pin.sym} 560 -50 0 0 {name=l79 lab=HOLD}
C {lab_pin.sym} 560 -30 0 0 {name=l100 lab=D}
T {D and DB form a second NOR latch: each holds the other low, so they switch break-before-make, and an undecided StrongARM (q = qb = 0) keeps the last bit instead of D = DB = 1, which would raise both DAC selects} 560 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -50 0 0 {name=l80 lab=DB}
C {lab_pin.sym} 600 -80 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 600 -20 0 0 {name=l82 lab=VSS}
T {20 fF MIM on each StrongARM output. It slows the regeneration to a rate the simulator's steps can follow, since a latch that flips inside one long step stops ngspice, and the decision still ends well before the DAC selects switch.} 360 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CRP model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l101 lab=outp}
C {lab_pin.sym} 400 330 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=CRN model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l103 lab=outn}
C {lab_pin.sym} 500 330 0 0 {name=l104 lab=VSS}
T {2 fF wire load on q and qb, the gate load that the two-input NORs gave before the D and DB latch. Without it the SR latch flips inside one step and a 512-cycle run at tt, x = 0.5, stopped at 11.514 us.} 600 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=CQ model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l106 lab=q}
C {lab_pin.sym} 600 330 0 0 {name=l107 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 300 0 0 {name=CQB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l108 lab=qb}
C {lab_pin.sym} 700 330 0 0 {name=l109 lab=VSS}
