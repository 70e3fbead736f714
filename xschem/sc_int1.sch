v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=pINP lab=INP}
C {iopin.sym} -400 -360 0 0 {name=pINN lab=INN}
C {iopin.sym} -400 -340 0 0 {name=pVREFP lab=VREFP}
C {iopin.sym} -400 -320 0 0 {name=pVREFN lab=VREFN}
C {iopin.sym} -400 -300 0 0 {name=pVCM lab=VCM}
C {iopin.sym} -400 -280 0 0 {name=pVIP lab=VIP}
C {iopin.sym} -400 -260 0 0 {name=pVIN lab=VIN}
C {ipin.sym} -400 -240 0 0 {name=pSELP lab=SELP}
C {ipin.sym} -500 -240 0 0 {name=pSELPB lab=SELPB}
C {ipin.sym} -400 -220 0 0 {name=pSELN lab=SELN}
C {ipin.sym} -500 -220 0 0 {name=pSELNB lab=SELNB}
C {ipin.sym} -400 -200 0 0 {name=pP1 lab=P1}
C {ipin.sym} -500 -200 0 0 {name=pP1B lab=P1B}
C {ipin.sym} -400 -180 0 0 {name=pP1E lab=P1E}
C {ipin.sym} -500 -180 0 0 {name=pP1EB lab=P1EB}
C {ipin.sym} -400 -160 0 0 {name=pP2E lab=P2E}
C {ipin.sym} -500 -160 0 0 {name=pP2EB lab=P2EB}
C {ipin.sym} -400 -140 0 0 {name=pHOLD lab=HOLD}
C {ipin.sym} -500 -140 0 0 {name=pHOLDB lab=HOLDB}
C {iopin.sym} -400 -120 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=pVSS lab=VSS}
T {outer plates take the input in phase 1 and the reference in phase 2} 0 -460 0 0 0.3 0.3 {}
T {inner plates sit on VCM in phase 1, open first on P1E, share into Ci in phase 2} 0 -440 0 0 0.3 0.3 {}
T {input sampling} 0 -100 0 0 0.3 0.3 {}
T {0.6 um: 0.3 um left 0.2 % of the input unsettled at ss_cold, where the input sits near the dead band of the gate} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=ln1a lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=ln1b lab=P1}
C {lab_pin.sym} 20 30 0 0 {name=ln1c lab=OPP}
C {lab_pin.sym} 20 0 0 0 {name=ln1d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=lp1a lab=OPP}
C {lab_pin.sym} -20 80 0 0 {name=lp1b lab=P1B}
C {lab_pin.sym} 20 110 0 0 {name=lp1c lab=INP}
C {lab_pin.sym} 20 80 0 0 {name=lp1d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=ln7a lab=INN}
C {lab_pin.sym} -20 200 0 0 {name=ln7b lab=P1}
C {lab_pin.sym} 20 230 0 0 {name=ln7c lab=OPN}
C {lab_pin.sym} 20 200 0 0 {name=ln7d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=lp7a lab=OPN}
C {lab_pin.sym} -20 280 0 0 {name=lp7b lab=P1B}
C {lab_pin.sym} 20 310 0 0 {name=lp7c lab=INN}
C {lab_pin.sym} 20 280 0 0 {name=lp7d lab=VDD}
T {inner plate to VCM, opens early} 200 -100 0 0 0.3 0.3 {}
C {tg.sym} 200 0 0 0 {name=x2}
C {lab_pin.sym} 160 0 0 0 {name=l13 lab=VCM}
C {lab_pin.sym} 240 0 0 0 {name=l14 lab=IPP}
C {lab_pin.sym} 190 -30 0 0 {name=l15 lab=P1E}
C {lab_pin.sym} 190 30 0 0 {name=l16 lab=P1EB}
C {lab_pin.sym} 210 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 210 30 0 0 {name=l18 lab=VSS}
C {tg.sym} 200 200 0 0 {name=x8}
C {lab_pin.sym} 160 200 0 0 {name=l19 lab=VCM}
C {lab_pin.sym} 240 200 0 0 {name=l20 lab=IPN}
C {lab_pin.sym} 190 170 0 0 {name=l21 lab=P1E}
C {lab_pin.sym} 190 230 0 0 {name=l22 lab=P1EB}
C {lab_pin.sym} 210 170 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 210 230 0 0 {name=l24 lab=VSS}
T {DAC: D high puts VREFP on the P side} 400 -100 0 0 0.3 0.3 {}
T {one device each: VREFP is 0.85 V, VREFN 0.35 V, so a PMOS or an NMOS alone conducts at every corner} 400 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=lp3a lab=OPP}
C {lab_pin.sym} 380 0 0 0 {name=lp3b lab=SELPB}
C {lab_pin.sym} 420 30 0 0 {name=lp3c lab=VREFP}
C {lab_pin.sym} 420 0 0 0 {name=lp3d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=ln4a lab=OPP}
C {lab_pin.sym} 380 100 0 0 {name=ln4b lab=SELN}
C {lab_pin.sym} 420 130 0 0 {name=ln4c lab=VREFN}
C {lab_pin.sym} 420 100 0 0 {name=ln4d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=ln9a lab=OPN}
C {lab_pin.sym} 380 200 0 0 {name=ln9b lab=SELP}
C {lab_pin.sym} 420 230 0 0 {name=ln9c lab=VREFN}
C {lab_pin.sym} 420 200 0 0 {name=ln9d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=lp10a lab=OPN}
C {lab_pin.sym} 380 300 0 0 {name=lp10b lab=SELNB}
C {lab_pin.sym} 420 330 0 0 {name=lp10c lab=VREFP}
C {lab_pin.sym} 420 300 0 0 {name=lp10d lab=VDD}
T {charge sharing into Ci, opens early on P2E} 600 -100 0 0 0.3 0.3 {}
C {tg.sym} 600 0 0 0 {name=x5}
C {lab_pin.sym} 560 0 0 0 {name=l49 lab=IPP}
C {lab_pin.sym} 640 0 0 0 {name=l50 lab=VIP}
C {lab_pin.sym} 590 -30 0 0 {name=l51 lab=P2E}
C {lab_pin.sym} 590 30 0 0 {name=l52 lab=P2EB}
C {lab_pin.sym} 610 -30 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 610 30 0 0 {name=l54 lab=VSS}
C {tg.sym} 600 200 0 0 {name=x11}
C {lab_pin.sym} 560 200 0 0 {name=l55 lab=IPN}
C {lab_pin.sym} 640 200 0 0 {name=l56 lab=VIN}
C {lab_pin.sym} 590 170 0 0 {name=l57 lab=P2E}
C {lab_pin.sym} 590 230 0 0 {name=l58 lab=P2EB}
C {lab_pin.sym} 610 170 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 610 230 0 0 {name=l60 lab=VSS}
T {Ci short to VCM while held} 800 -100 0 0 0.3 0.3 {}
C {tg.sym} 800 0 0 0 {name=x6}
C {lab_pin.sym} 760 0 0 0 {name=l61 lab=VIP}
C {lab_pin.sym} 840 0 0 0 {name=l62 lab=VCM}
C {lab_pin.sym} 790 -30 0 0 {name=l63 lab=HOLD}
C {lab_pin.sym} 790 30 0 0 {name=l64 lab=HOLDB}
C {lab_pin.sym} 810 -30 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 810 30 0 0 {name=l66 lab=VSS}
C {tg.sym} 800 200 0 0 {name=x12}
C {lab_pin.sym} 760 200 0 0 {name=l67 lab=VIN}
C {lab_pin.sym} 840 200 0 0 {name=l68 lab=VCM}
C {lab_pin.sym} 790 170 0 0 {name=l69 lab=HOLD}
C {lab_pin.sym} 790 230 0 0 {name=l70 lab=HOLDB}
C {lab_pin.sym} 810 170 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 810 230 0 0 {name=l72 lab=VSS}
T {Cs, one 100 fF unit: 8.11 um square gives 98.7 fF of area and 1.3 fF of edge in cap_cmim; bottom plate outside} 0 460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CSP model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l73 lab=IPP}
C {lab_pin.sym} 0 530 0 0 {name=l74 lab=OPP}
C {sg13g2_pr/cap_cmim.sym} 100 500 0 0 {name=CSN model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 470 0 0 {name=l75 lab=IPN}
C {lab_pin.sym} 100 530 0 0 {name=l76 lab=OPN}
T {Ci, 40 units of Cs (4.0 pF), so Cs/Ci = 1/40 exactly; m= on the kit cell multiplies the capacitor} 300 460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=CIP model=cap_cmim w=8.11e-6 l=8.11e-6 m=40 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l77 lab=VIP}
C {lab_pin.sym} 300 530 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=CIN model=cap_cmim w=8.11e-6 l=8.11e-6 m=40 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l79 lab=VIN}
C {lab_pin.sym} 400 530 0 0 {name=l80 lab=VSS}
T {reference decoupling, four ring units a side: without it the 1 kOhm feed leaves VREFP a few fF, and ngspice stops as the DAC PMOS switches} 600 460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CRP model=cap_cmim w=8.11e-6 l=8.11e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l93 lab=VREFP}
C {lab_pin.sym} 600 530 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=CRN model=cap_cmim w=8.11e-6 l=8.11e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 700 470 0 0 {name=l95 lab=VREFN}
C {lab_pin.sym} 700 530 0 0 {name=l96 lab=VSS}
T {plates parked on VCM while held; a lone PMOS pulls from either rail within 1 us at ss_cold, an NMOS stalls above VCM} 1000 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=lp13a lab=OPP}
C {lab_pin.sym} 980 0 0 0 {name=lp13b lab=HOLDB}
C {lab_pin.sym} 1020 30 0 0 {name=lp13c lab=VCM}
C {lab_pin.sym} 1020 0 0 0 {name=lp13d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=lp14a lab=IPP}
C {lab_pin.sym} 1180 0 0 0 {name=lp14b lab=HOLDB}
C {lab_pin.sym} 1220 30 0 0 {name=lp14c lab=VCM}
C {lab_pin.sym} 1220 0 0 0 {name=lp14d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=lp15a lab=OPN}
C {lab_pin.sym} 980 200 0 0 {name=lp15b lab=HOLDB}
C {lab_pin.sym} 1020 230 0 0 {name=lp15c lab=VCM}
C {lab_pin.sym} 1020 200 0 0 {name=lp15d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=lp16a lab=IPN}
C {lab_pin.sym} 1180 200 0 0 {name=lp16b lab=HOLDB}
C {lab_pin.sym} 1220 230 0 0 {name=lp16c lab=VCM}
C {lab_pin.sym} 1220 200 0 0 {name=lp16d lab=VDD}
