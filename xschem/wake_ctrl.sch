v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -480 0 0 {name=p2 lab=PD}
C {opin.sym} -560 -500 0 0 {name=p3 lab=RUN}
C {opin.sym} -560 -480 0 0 {name=p4 lab=HOLD}
C {iopin.sym} -600 -460 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -440 0 0 {name=p6 lab=VSS}
T {wake-up counter} -600 -580 0 0 0.4 0.4 {}
T {counter rail} -40 -400 0 0 0.3 0.3 {}
T {header, off in power-down, L = 0.5 um for a lower off current} -40 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=vdd_count}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {Clamp the rail to VSS in power-down. A floating rail left nodes with almost no conductance and needed special simulator options.} -40 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l5 lab=vdd_count}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -160 0 0 {name=l8 lab=VSS}
T {reset release} 360 -400 0 0 0.3 0.3 {}
T {Tied NAND as rail detector. Its high threshold holds the counter in reset until the rail is up, and its off stack leaks less in power-down.} 360 -370 0 0 0.2 0.2 {}
C {nand2.sym} 400 -300 0 0 {name=x1}
C {lab_pin.sym} 360 -310 0 0 {name=l9 lab=vdd_count}
C {lab_pin.sym} 360 -290 0 0 {name=l10 lab=vdd_count}
C {lab_pin.sym} 440 -300 0 0 {name=l11 lab=rail_low}
C {lab_pin.sym} 400 -330 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 400 -270 0 0 {name=l13 lab=VSS}
C {nor2.sym} 600 -300 0 0 {name=x2}
C {lab_pin.sym} 560 -310 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 560 -290 0 0 {name=l15 lab=rail_low}
C {lab_pin.sym} 640 -300 0 0 {name=l16 lab=reset_n}
C {lab_pin.sym} 600 -330 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 600 -270 0 0 {name=l18 lab=VSS}
T {clock gate and outputs} -40 -80 0 0 0.3 0.3 {}
T {CLK goes on the output-side PMOS. On the top device it left the stack nodes floating and gave timestep-too-small.} -40 -50 0 0 0.2 0.2 {}
C {nor3.sym} 0 20 0 0 {name=x3}
C {lab_pin.sym} -40 0 0 0 {name=l19 lab=RUN}
C {lab_pin.sym} -40 20 0 0 {name=l20 lab=rail_low}
C {lab_pin.sym} -40 40 0 0 {name=l21 lab=CLK}
C {lab_pin.sym} 40 20 0 0 {name=l22 lab=clk_gated}
C {lab_pin.sym} 0 -10 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 0 50 0 0 {name=l24 lab=VSS}
T {both inputs low in power-down, so the high output sits on an off stack} 160 60 0 0 0.2 0.2 {}
C {nand2.sym} 200 20 0 0 {name=x4}
C {lab_pin.sym} 160 10 0 0 {name=l25 lab=q3}
C {lab_pin.sym} 160 30 0 0 {name=l26 lab=reset_n}
C {lab_pin.sym} 240 20 0 0 {name=l27 lab=HOLD}
C {lab_pin.sym} 200 -10 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 200 50 0 0 {name=l29 lab=VSS}
C {inv.sym} 400 20 0 0 {name=x5}
C {lab_pin.sym} 360 20 0 0 {name=l30 lab=HOLD}
C {lab_pin.sym} 440 20 0 0 {name=l31 lab=RUN}
C {lab_pin.sym} 400 -10 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 400 50 0 0 {name=l33 lab=VSS}
T {ripple counter on the gated rail, q3 is the synchronous RUN bit} -40 120 0 0 0.3 0.3 {}
T {The eighth edge sets q3, and RUN then closes the clock gate, so the counter stops.} -40 150 0 0 0.2 0.2 {}
C {inv.sym} 0 240 0 0 {name=x6}
C {lab_pin.sym} -40 240 0 0 {name=l34 lab=clk_gated}
C {lab_pin.sym} 40 240 0 0 {name=l35 lab=clk_count}
C {lab_pin.sym} 0 210 0 0 {name=l36 lab=vdd_count}
C {lab_pin.sym} 0 270 0 0 {name=l37 lab=VSS}
C {tffr.sym} 200 240 0 0 {name=x7}
C {lab_pin.sym} 160 220 0 0 {name=l38 lab=clk_count}
C {lab_pin.sym} 160 240 0 0 {name=l39 lab=clk_gated}
C {lab_pin.sym} 160 260 0 0 {name=l40 lab=reset_n}
C {lab_pin.sym} 240 220 0 0 {name=l41 lab=q0}
C {lab_pin.sym} 240 260 0 0 {name=l42 lab=qb0}
C {lab_pin.sym} 200 200 0 0 {name=l43 lab=vdd_count}
C {lab_pin.sym} 200 280 0 0 {name=l44 lab=VSS}
C {tffr.sym} 400 240 0 0 {name=x8}
C {lab_pin.sym} 360 220 0 0 {name=l45 lab=qb0}
C {lab_pin.sym} 360 240 0 0 {name=l46 lab=q0}
C {lab_pin.sym} 360 260 0 0 {name=l47 lab=reset_n}
C {lab_pin.sym} 440 220 0 0 {name=l48 lab=q1}
C {lab_pin.sym} 440 260 0 0 {name=l49 lab=qb1}
C {lab_pin.sym} 400 200 0 0 {name=l50 lab=vdd_count}
C {lab_pin.sym} 400 280 0 0 {name=l51 lab=VSS}
C {tffr.sym} 600 240 0 0 {name=x9}
C {lab_pin.sym} 560 220 0 0 {name=l52 lab=qb1}
C {lab_pin.sym} 560 240 0 0 {name=l53 lab=q1}
C {lab_pin.sym} 560 260 0 0 {name=l54 lab=reset_n}
C {lab_pin.sym} 640 220 0 0 {name=l55 lab=q2}
C {lab_pin.sym} 640 260 0 0 {name=l56 lab=qb2}
C {lab_pin.sym} 600 200 0 0 {name=l57 lab=vdd_count}
C {lab_pin.sym} 600 280 0 0 {name=l58 lab=VSS}
C {tffr.sym} 800 240 0 0 {name=x10}
C {lab_pin.sym} 760 220 0 0 {name=l59 lab=qb2}
C {lab_pin.sym} 760 240 0 0 {name=l60 lab=q2}
C {lab_pin.sym} 760 260 0 0 {name=l61 lab=reset_n}
C {lab_pin.sym} 840 220 0 0 {name=l62 lab=q3}
C {lab_pin.sym} 840 260 0 0 {name=l63 lab=qb3}
C {lab_pin.sym} 800 200 0 0 {name=l64 lab=vdd_count}
C {lab_pin.sym} 800 280 0 0 {name=l65 lab=VSS}
T {wire loads} 980 120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1000 240 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 210 0 0 {name=l66 lab=reset_n}
C {lab_pin.sym} 1000 270 0 0 {name=l67 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 240 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 210 0 0 {name=l68 lab=clk_count}
C {lab_pin.sym} 1100 270 0 0 {name=l69 lab=VSS}
