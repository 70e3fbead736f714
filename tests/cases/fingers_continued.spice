* pair, extracted by Magic
.subckt pair A B G VDD VSS
X0 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u
+ w=1u l=0.5u pre_layout=0
.ends
