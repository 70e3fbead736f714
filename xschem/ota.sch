v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=AIP}
C {ipin.sym} -800 -280 0 0 {name=p2 lab=AIN}
C {opin.sym} -740 -260 0 0 {name=p3 lab=V2P}
C {opin.sym} -740 -240 0 0 {name=p4 lab=V2N}
C {ipin.sym} -800 -220 0 0 {name=p5 lab=VCM}
C {ipin.sym} -800 -200 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -800 -180 0 0 {name=p7 lab=VBN}
C {ipin.sym} -800 -160 0 0 {name=p8 lab=PD}
C {ipin.sym} -800 -140 0 0 {name=p9 lab=P1}
C {ipin.sym} -800 -120 0 0 {name=p10 lab=P1B}
C {ipin.sym} -800 -100 0 0 {name=p11 lab=P2}
C {ipin.sym} -800 -80 0 0 {name=p12 lab=P2B}
C {ipin.sym} -800 -60 0 0 {name=p13 lab=HOLD}
C {ipin.sym} -800 -40 0 0 {name=p14 lab=HOLDB}
C {iopin.sym} -800 -20 0 0 {name=p15 lab=VDD}
C {iopin.sym} -800 0 0 0 {name=p16 lab=VSS}

T {local power-down enable} -400 -120 0 0 0.3 0.3 {}
C {inv.sym} -320 -60 0 0 {name=x1}
C {lab_pin.sym} -360 -60 0 0 {name=l1 lab=PD}
C {lab_pin.sym} -280 -60 0 0 {name=l2 lab=PDB}
C {lab_pin.sym} -320 -90 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -320 -30 0 0 {name=l4 lab=VSS}

T {PMOS tail, 21 fingers of 0.5/1 um against 4 in M7. The extra quarter finger offsets the DIBL deficit at ss_cold, and L = 1 um keeps the CMFB gate pole high.} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -360 0 0 {name=M1 l=1u w=10.5u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -390 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 80 -360 0 0 {name=l6 lab=cmfb}
C {lab_pin.sym} 120 -330 0 0 {name=l7 lab=ptail}
C {lab_pin.sym} 120 -360 0 0 {name=l8 lab=VDD}

T {PMOS pair, four 5/1 um fingers a side, weak inversion, well tied to source for low VSG at ss_cold} 0 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l9 lab=ptail}
C {lab_pin.sym} 80 -200 0 0 {name=l10 lab=AIP}
C {lab_pin.sym} 120 -170 0 0 {name=l11 lab=V2N}
C {lab_pin.sym} 120 -200 0 0 {name=l12 lab=ptail}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M3 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l13 lab=ptail}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=AIN}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=V2P}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=ptail}

T {NMOS pair, two 4/8 um fingers a side (64 um2), weak inversion with the gates shifted down to VREFN. L = 8 um keeps gds low enough for 36 dB at ff_hot.} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M4 l=8u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l17 lab=V2N}
C {lab_pin.sym} 80 0 0 0 {name=l18 lab=GNP}
C {lab_pin.sym} 120 30 0 0 {name=l19 lab=ntail}
C {lab_pin.sym} 120 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 l=8u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l21 lab=V2P}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=GNN}
C {lab_pin.sym} 320 30 0 0 {name=l23 lab=ntail}
C {lab_pin.sym} 320 0 0 0 {name=l24 lab=VSS}

T {NMOS tail, five 1/4 um fingers, 5x the bias diode} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=M6 l=4u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l25 lab=ntail}
C {lab_pin.sym} 80 160 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 120 190 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 120 160 0 0 {name=l28 lab=VSS}

T {CMFB diode, four unit fingers} 600 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -360 0 0 {name=M7 l=1u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -390 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 680 -360 0 0 {name=l30 lab=cmfb}
C {lab_pin.sym} 720 -330 0 0 {name=l31 lab=cmfb}
C {lab_pin.sym} 720 -360 0 0 {name=l32 lab=VDD}

T {CMFB pairs, long and narrow for low gm, which sets the CM loop bandwidth} 600 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=M8 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 680 -200 0 0 {name=l34 lab=V2P}
C {lab_pin.sym} 720 -170 0 0 {name=l35 lab=sensep}
C {lab_pin.sym} 720 -200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M9 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l37 lab=cmfb}
C {lab_pin.sym} 880 -200 0 0 {name=l38 lab=VCM}
C {lab_pin.sym} 920 -170 0 0 {name=l39 lab=sensep}
C {lab_pin.sym} 920 -200 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=M10 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l41 lab=cmfb}
C {lab_pin.sym} 1080 -200 0 0 {name=l42 lab=VCM}
C {lab_pin.sym} 1120 -170 0 0 {name=l43 lab=sensen}
C {lab_pin.sym} 1120 -200 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M11 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1280 -200 0 0 {name=l46 lab=V2N}
C {lab_pin.sym} 1320 -170 0 0 {name=l47 lab=sensen}
C {lab_pin.sym} 1320 -200 0 0 {name=l48 lab=VSS}

T {CMFB tails, 100 nA each} 600 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M12 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l49 lab=sensep}
C {lab_pin.sym} 780 0 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 820 30 0 0 {name=l51 lab=cmtail}
C {lab_pin.sym} 820 0 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M13 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l53 lab=sensen}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 1220 30 0 0 {name=l55 lab=cmtail}
C {lab_pin.sym} 1220 0 0 0 {name=l56 lab=VSS}

T {Two switches in series cut the CMFB branch in power-down.} 600 80 0 0 0.3 0.3 {}
T {The long tails above leak at VGS = 0, and the clamped cmfb node holds VDD on this branch.} 600 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 0 {name=M14 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 150 0 0 {name=l57 lab=cmtail}
C {lab_pin.sym} 980 180 0 0 {name=l58 lab=PDB}
C {lab_pin.sym} 1020 210 0 0 {name=l59 lab=cmstack}
C {lab_pin.sym} 1020 180 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 280 0 0 {name=M15 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 250 0 0 {name=l61 lab=cmstack}
C {lab_pin.sym} 980 280 0 0 {name=l62 lab=PDB}
C {lab_pin.sym} 1020 310 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 280 0 0 {name=l64 lab=VSS}

T {Feed-forward caps from the outputs to cmfb add a zero that lifts the CM phase margin.} 1400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -330 0 0 {name=C1 model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -360 0 0 {name=l65 lab=cmfb}
C {lab_pin.sym} 1500 -300 0 0 {name=l66 lab=V2P}
C {sg13g2_pr/cap_cmim.sym} 1640 -330 0 0 {name=C2 model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1640 -360 0 0 {name=l67 lab=cmfb}
C {lab_pin.sym} 1640 -300 0 0 {name=l68 lab=V2N}

T {power-down clamp of the tail gate} 1400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M16 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l70 lab=PDB}
C {lab_pin.sym} 1520 30 0 0 {name=l71 lab=cmfb}
C {lab_pin.sym} 1520 0 0 0 {name=l72 lab=VDD}


T {Level-shift caps, 600 fF (20 um square). Below this the Miller charge of the NMOS Cgd costs mid-band gain.} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 500 0 0 {name=C6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 470 0 0 {name=l101 lab=AIP}
C {lab_pin.sym} 100 530 0 0 {name=l102 lab=GNP}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=C7 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l103 lab=AIN}
C {lab_pin.sym} 300 530 0 0 {name=l104 lab=GNN}

T {Restore caps, 12.5 fF (2.83 um square), charged to VCM - VREFN in phase 2 and laid across the level shift in phase 1. Phase 1 lets the kick settle before the comparator decides.} 0 600 0 0 0.3 0.3 {}
T {The restore cap is charged only between VCM and VREFN, because charging it from AIP would store the ota error.} 0 620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 700 0 0 {name=C8 model=cap_cmim w=2.83e-6 l=2.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 670 0 0 {name=l105 lab=RTP}
C {lab_pin.sym} 100 730 0 0 {name=l106 lab=RBP}
C {sg13g2_pr/cap_cmim.sym} 300 700 0 0 {name=C9 model=cap_cmim w=2.83e-6 l=2.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l107 lab=RTN}
C {lab_pin.sym} 300 730 0 0 {name=l108 lab=RBN}

T {Restore switches at the 0.13 um minimum, 0.3 um wide against NaN in the mismatch models. PMOS on the 0.6 V side, where an NMOS is 18 MOhm at ss_cold, NMOS on the 0.35 V side.} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 880 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 850 0 0 {name=l111 lab=RTP}
C {lab_pin.sym} 80 880 0 0 {name=l112 lab=P2B}
C {lab_pin.sym} 120 910 0 0 {name=l113 lab=VCM}
C {lab_pin.sym} 120 880 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 880 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l115 lab=RTP}
C {lab_pin.sym} 280 880 0 0 {name=l116 lab=P1B}
C {lab_pin.sym} 320 910 0 0 {name=l117 lab=AIP}
C {lab_pin.sym} 320 880 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 880 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l119 lab=RBP}
C {lab_pin.sym} 480 880 0 0 {name=l120 lab=P2}
C {lab_pin.sym} 520 910 0 0 {name=l121 lab=VREFN}
C {lab_pin.sym} 520 880 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 880 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 850 0 0 {name=l123 lab=RBP}
C {lab_pin.sym} 680 880 0 0 {name=l124 lab=P1}
C {lab_pin.sym} 720 910 0 0 {name=l125 lab=GNP}
C {lab_pin.sym} 720 880 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l127 lab=RTN}
C {lab_pin.sym} 80 1000 0 0 {name=l128 lab=P2B}
C {lab_pin.sym} 120 1030 0 0 {name=l129 lab=VCM}
C {lab_pin.sym} 120 1000 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l131 lab=RTN}
C {lab_pin.sym} 280 1000 0 0 {name=l132 lab=P1B}
C {lab_pin.sym} 320 1030 0 0 {name=l133 lab=AIN}
C {lab_pin.sym} 320 1000 0 0 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l135 lab=RBN}
C {lab_pin.sym} 480 1000 0 0 {name=l136 lab=P2}
C {lab_pin.sym} 520 1030 0 0 {name=l137 lab=VREFN}
C {lab_pin.sym} 520 1000 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l139 lab=RBN}
C {lab_pin.sym} 680 1000 0 0 {name=l140 lab=P1}
C {lab_pin.sym} 720 1030 0 0 {name=l141 lab=GNN}
C {lab_pin.sym} 720 1000 0 0 {name=l142 lab=VSS}

T {Hold switches set the shift directly while sc_int2 parks AIP and AIN on VCM} 0 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1180 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1150 0 0 {name=l143 lab=GNP}
C {lab_pin.sym} 80 1180 0 0 {name=l144 lab=HOLD}
C {lab_pin.sym} 120 1210 0 0 {name=l145 lab=VREFN}
C {lab_pin.sym} 120 1180 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1180 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1150 0 0 {name=l147 lab=GNN}
C {lab_pin.sym} 280 1180 0 0 {name=l148 lab=HOLD}
C {lab_pin.sym} 320 1210 0 0 {name=l149 lab=VREFN}
C {lab_pin.sym} 320 1180 0 0 {name=l150 lab=VSS}

T {Restore caps charged while held as in phase 2, so that no plate floats in power-down} 0 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1380 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1350 0 0 {name=l159 lab=VCM}
C {lab_pin.sym} 80 1380 0 0 {name=l160 lab=HOLDB}
C {lab_pin.sym} 120 1410 0 0 {name=l161 lab=RTP}
C {lab_pin.sym} 120 1380 0 0 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1380 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1350 0 0 {name=l163 lab=RBP}
C {lab_pin.sym} 280 1380 0 0 {name=l164 lab=HOLD}
C {lab_pin.sym} 320 1410 0 0 {name=l165 lab=VREFN}
C {lab_pin.sym} 320 1380 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1380 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1350 0 0 {name=l167 lab=VCM}
C {lab_pin.sym} 480 1380 0 0 {name=l168 lab=HOLDB}
C {lab_pin.sym} 520 1410 0 0 {name=l169 lab=RTN}
C {lab_pin.sym} 520 1380 0 0 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1380 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1350 0 0 {name=l171 lab=RBN}
C {lab_pin.sym} 680 1380 0 0 {name=l172 lab=HOLD}
C {lab_pin.sym} 720 1410 0 0 {name=l173 lab=VREFN}
C {lab_pin.sym} 720 1380 0 0 {name=l174 lab=VSS}

