* three fingers of one pair device, one drawn reversed, and four that differ
.subckt pair out in tail bias vss
X1 out in tail tail sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=20u l=1u pre_layout=0
X2 tail in out tail sg13_hv_pmos ad=5p pd=6u as=2p ps=3u w=20u l=1u pre_layout=0
X3 out in tail tail sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=20u l=1u pre_layout=0
X4 out in tail tail sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=20u l=2u pre_layout=0
X5 out bias tail tail sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=20u l=1u pre_layout=0
X6 vss bias vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=1u pre_layout=0
X7 vss bias vss vss sg13_lv_nmos ad=0.2p pd=1u as=0 ps=0 w=1u l=1u pre_layout=0
Cw0 out in 1.5e-15
Cw1 tail vss 2e-15
.ends
