* pair, extracted by Magic
.subckt pair A B G VDD VSS
X0 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=1u l=0.5u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=10u as=3p ps=30u w=1u l=0.5u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.5u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=0.5p pd=5u as=0.5p ps=5u w=1u l=0.5u pre_layout=0
X5 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.5u pre_layout=0
C0 A VSS 1f
.ends
