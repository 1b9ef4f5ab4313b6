* pair, written for the merge_extraction tests in Magic's form
.subckt pair VDD VSS INP INN A B
X0 a INN s VSS sg13_hv_nmos ad=1p pd=10u as=2p ps=20u w=4u l=1u pre_layout=0
X1 s INN a VSS sg13_hv_nmos ad=4p pd=40u as=8p ps=80u w=4u l=1u pre_layout=0
X2 B INP s VSS sg13_hv_nmos ad=1p pd=10u as=2p ps=20u w=4u l=1u pre_layout=0
X3 B INP s VSS sg13_hv_nmos ad=1p pd=10u
+ as=2p ps=20u w=4u l=1u pre_layout=0
X4 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=10u as=0 ps=0 w=4u l=1u pre_layout=0
X5 s VSS VSS VSS sg13_hv_nmos ad=1p pd=10u as=1p ps=10u w=2u l=20u pre_layout=0
X6 s VSS VSS VSS sg13_hv_nmos ad=1p pd=10u as=1p ps=10u w=2u l=20u pre_layout=0
X7 a VDD cap_cmim l=10u w=10u
C0 a VSS 1.5f
C1 B VSS 1.25f
.ends pair
