* pair, extracted by Magic
.subckt pair a b out vdd vss
X0 out a tail vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.5u pre_layout=0
X1 tail a out vss sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=1u l=0.5u pre_layout=0
X2 out a tail vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.5u pre_layout=0
X3 out a tail vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.5u pre_layout=0
X4 out b tail vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X5 tail b out vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X6 out out vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X7 vdd out out vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X8 out out vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X9 tail vss vss tail sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X10 vss vss vss vss sg13_hv_nmos ad=9p pd=40u as=9p ps=40u w=1u l=1u pre_layout=0
C0 out vss 1.5f
C1 a tail 0.2f
.ends pair
