* pair, a small extraction in the form that Magic writes
.subckt pair in out bias vdd vss
X0 tail bias vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X1 vss bias tail vss sg13_lv_nmos ad=0.1p pd=1u as=0.7p ps=5u w=1u l=0.13u pre_layout=0
X2 tail bias vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X3 out in tail vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X4 vdd out vss rppd l=2u w=1u b=0
X5 vdd out vss rppd l=2u w=1u b=0
X6 vss vss vss rppd l=2u w=1u b=0
Xq0 out in tail vss npn13g2 nx=2
Cw0 in out 2e-15
Cw1 in tail 3e-16
Cw2 out vss 4e-15
Cw3 out net_5_0_1 1e-16
Cw4 net_5_0_1 vss 6e-16
Cw5 in out 5e-16
Rfloat0 net_5_0_1 0 1e15
.ends pair
