v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=pVIP lab=VIP}
C {iopin.sym} -400 -360 0 0 {name=pVIN lab=VIN}
C {iopin.sym} -400 -340 0 0 {name=pAIP lab=AIP}
C {iopin.sym} -400 -320 0 0 {name=pAIN lab=AIN}
C {iopin.sym} -400 -300 0 0 {name=pV2P lab=V2P}
C {iopin.sym} -400 -280 0 0 {name=pV2N lab=V2N}
C {iopin.sym} -400 -260 0 0 {name=pVCM lab=VCM}
C {ipin.sym} -400 -220 0 0 {name=pP1 lab=P1}
C {ipin.sym} -500 -220 0 0 {name=pP1B lab=P1B}
C {ipin.sym} -400 -200 0 0 {name=pP1E lab=P1E}
C {ipin.sym} -500 -200 0 0 {name=pP1EB lab=P1EB}
C {ipin.sym} -400 -180 0 0 {name=pP2 lab=P2}
C {ipin.sym} -500 -180 0 0 {name=pP2B lab=P2B}
C {ipin.sym} -400 -160 0 0 {name=pP2E lab=P2E}
C {ipin.sym} -500 -160 0 0 {name=pP2EB lab=P2EB}
C {ipin.sym} -400 -140 0 0 {name=pHOLD lab=HOLD}
C {ipin.sym} -500 -140 0 0 {name=pHOLDB lab=HOLDB}
C {iopin.sym} -400 -120 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=pVSS lab=VSS}
T {Cs2 tracks VIP against VCMI in phase 2, then moves to VCM and AIP in phase 1} 0 -460 0 0 0.3 0.3 {}
T {the VCMI and AIP switches open first (P2E, P1E): they set the charge} 0 -440 0 0 0.3 0.3 {}
C {tg.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=VIP}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=SAP}
C {lab_pin.sym} -10 -30 0 0 {name=l3 lab=P2}
C {lab_pin.sym} -10 30 0 0 {name=l4 lab=P2B}
C {lab_pin.sym} 10 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 10 30 0 0 {name=l6 lab=VSS}
C {tg.sym} 200 0 0 0 {name=x2}
C {lab_pin.sym} 160 0 0 0 {name=l7 lab=SAP}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=VCM}
C {lab_pin.sym} 190 -30 0 0 {name=l9 lab=P1}
C {lab_pin.sym} 190 30 0 0 {name=l10 lab=P1B}
C {lab_pin.sym} 210 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 210 30 0 0 {name=l12 lab=VSS}
C {tg.sym} 400 0 0 0 {name=x3}
C {lab_pin.sym} 360 0 0 0 {name=l13 lab=SBP}
C {lab_pin.sym} 440 0 0 0 {name=l14 lab=VCM}
C {lab_pin.sym} 390 -30 0 0 {name=l15 lab=P2E}
C {lab_pin.sym} 390 30 0 0 {name=l16 lab=P2EB}
C {lab_pin.sym} 410 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 410 30 0 0 {name=l18 lab=VSS}
C {tg.sym} 600 0 0 0 {name=x4}
C {lab_pin.sym} 560 0 0 0 {name=l19 lab=SBP}
C {lab_pin.sym} 640 0 0 0 {name=l20 lab=AIP}
C {lab_pin.sym} 590 -30 0 0 {name=l21 lab=P1E}
C {lab_pin.sym} 590 30 0 0 {name=l22 lab=P1EB}
C {lab_pin.sym} 610 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 610 30 0 0 {name=l24 lab=VSS}
C {tg.sym} 0 200 0 0 {name=x7}
C {lab_pin.sym} -40 200 0 0 {name=l25 lab=VIN}
C {lab_pin.sym} 40 200 0 0 {name=l26 lab=SAN}
C {lab_pin.sym} -10 170 0 0 {name=l27 lab=P2}
C {lab_pin.sym} -10 230 0 0 {name=l28 lab=P2B}
C {lab_pin.sym} 10 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 10 230 0 0 {name=l30 lab=VSS}
C {tg.sym} 200 200 0 0 {name=x8}
C {lab_pin.sym} 160 200 0 0 {name=l31 lab=SAN}
C {lab_pin.sym} 240 200 0 0 {name=l32 lab=VCM}
C {lab_pin.sym} 190 170 0 0 {name=l33 lab=P1}
C {lab_pin.sym} 190 230 0 0 {name=l34 lab=P1B}
C {lab_pin.sym} 210 170 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 210 230 0 0 {name=l36 lab=VSS}
C {tg.sym} 400 200 0 0 {name=x9}
C {lab_pin.sym} 360 200 0 0 {name=l37 lab=SBN}
C {lab_pin.sym} 440 200 0 0 {name=l38 lab=VCM}
C {lab_pin.sym} 390 170 0 0 {name=l39 lab=P2E}
C {lab_pin.sym} 390 230 0 0 {name=l40 lab=P2EB}
C {lab_pin.sym} 410 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 410 230 0 0 {name=l42 lab=VSS}
C {tg.sym} 600 200 0 0 {name=x10}
C {lab_pin.sym} 560 200 0 0 {name=l43 lab=SBN}
C {lab_pin.sym} 640 200 0 0 {name=l44 lab=AIN}
C {lab_pin.sym} 590 170 0 0 {name=l45 lab=P1E}
C {lab_pin.sym} 590 230 0 0 {name=l46 lab=P1EB}
C {lab_pin.sym} 610 170 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 610 230 0 0 {name=l48 lab=VSS}
T {park while held: inputs on VCMI, outputs on VCM, Cf reset} 800 -100 0 0 0.3 0.3 {}
C {tg.sym} 800 0 0 0 {name=x5}
C {lab_pin.sym} 760 0 0 0 {name=l49 lab=AIP}
C {lab_pin.sym} 840 0 0 0 {name=l50 lab=VCM}
C {lab_pin.sym} 790 -30 0 0 {name=l51 lab=HOLD}
C {lab_pin.sym} 790 30 0 0 {name=l52 lab=HOLDB}
C {lab_pin.sym} 810 -30 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 810 30 0 0 {name=l54 lab=VSS}
C {tg.sym} 1000 0 0 0 {name=x6}
C {lab_pin.sym} 960 0 0 0 {name=l55 lab=V2N}
C {lab_pin.sym} 1040 0 0 0 {name=l56 lab=VCM}
C {lab_pin.sym} 990 -30 0 0 {name=l57 lab=HOLD}
C {lab_pin.sym} 990 30 0 0 {name=l58 lab=HOLDB}
C {lab_pin.sym} 1010 -30 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1010 30 0 0 {name=l60 lab=VSS}
C {tg.sym} 800 200 0 0 {name=x11}
C {lab_pin.sym} 760 200 0 0 {name=l61 lab=AIN}
C {lab_pin.sym} 840 200 0 0 {name=l62 lab=VCM}
C {lab_pin.sym} 790 170 0 0 {name=l63 lab=HOLD}
C {lab_pin.sym} 790 230 0 0 {name=l64 lab=HOLDB}
C {lab_pin.sym} 810 170 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 810 230 0 0 {name=l66 lab=VSS}
C {tg.sym} 1000 200 0 0 {name=x12}
C {lab_pin.sym} 960 200 0 0 {name=l67 lab=V2P}
C {lab_pin.sym} 1040 200 0 0 {name=l68 lab=VCM}
C {lab_pin.sym} 990 170 0 0 {name=l69 lab=HOLD}
C {lab_pin.sym} 990 230 0 0 {name=l70 lab=HOLDB}
C {lab_pin.sym} 1010 170 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1010 230 0 0 {name=l72 lab=VSS}
T {Cs2, two 25 fF units (50 fF): 4.03 um square gives 24.4 fF of area and 0.6 fF of edge; top plate on the switched ota side. At 25 fF the switch charge at AIP and the drawn restore wiring of the ota carried about half of the input offset spread.} 0 460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CS2P model=cap_cmim w=4.03e-6 l=4.03e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l73 lab=SBP}
C {lab_pin.sym} 0 530 0 0 {name=l74 lab=SAP}
C {sg13g2_pr/cap_cmim.sym} 100 500 0 0 {name=CS2N model=cap_cmim w=4.03e-6 l=4.03e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 100 470 0 0 {name=l75 lab=SBN}
C {lab_pin.sym} 100 530 0 0 {name=l76 lab=SAN}
T {Cf, four units (100 fF), so Cs2/Cf = 1/2 exactly} 300 460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=CFP model=cap_cmim w=4.03e-6 l=4.03e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l77 lab=AIP}
C {lab_pin.sym} 300 530 0 0 {name=l78 lab=V2N}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=CFN model=cap_cmim w=4.03e-6 l=4.03e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l79 lab=AIN}
C {lab_pin.sym} 400 530 0 0 {name=l80 lab=V2P}
T {wire loads} 600 460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l81 lab=SAP}
C {lab_pin.sym} 600 530 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 500 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 470 0 0 {name=l83 lab=SAN}
C {lab_pin.sym} 700 530 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l85 lab=AIP}
C {lab_pin.sym} 800 530 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 500 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=l87 lab=AIN}
C {lab_pin.sym} 900 530 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 500 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l89 lab=V2P}
C {lab_pin.sym} 1000 530 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 500 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 470 0 0 {name=l91 lab=V2N}
C {lab_pin.sym} 1100 530 0 0 {name=l92 lab=VSS}
T {Cs2 plates parked on VCM while held by lone PMOS devices, which pull from either rail at ss_cold} 1200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=lp13a lab=SAP}
C {lab_pin.sym} 1180 0 0 0 {name=lp13b lab=HOLDB}
C {lab_pin.sym} 1220 30 0 0 {name=lp13c lab=VCM}
C {lab_pin.sym} 1220 0 0 0 {name=lp13d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=lp14a lab=SBP}
C {lab_pin.sym} 1380 0 0 0 {name=lp14b lab=HOLDB}
C {lab_pin.sym} 1420 30 0 0 {name=lp14c lab=VCM}
C {lab_pin.sym} 1420 0 0 0 {name=lp14d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=lp15a lab=SAN}
C {lab_pin.sym} 1180 200 0 0 {name=lp15b lab=HOLDB}
C {lab_pin.sym} 1220 230 0 0 {name=lp15c lab=VCM}
C {lab_pin.sym} 1220 200 0 0 {name=lp15d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MP16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=lp16a lab=SBN}
C {lab_pin.sym} 1380 200 0 0 {name=lp16b lab=HOLDB}
C {lab_pin.sym} 1420 230 0 0 {name=lp16c lab=VCM}
C {lab_pin.sym} 1420 200 0 0 {name=lp16d lab=VDD}
