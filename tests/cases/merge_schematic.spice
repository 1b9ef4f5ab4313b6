** written for the merge_extraction tests
.subckt pair VDD VSS INP INN A B
*.PININFO VDD:B VSS:B INP:I INN:I A:O B:O
XM1 A INN S VSS sg13_hv_nmos w=8u l=1u ng=2 m=1 as=1p ad=1p ps=1u pd=1u
XM2 B INP S VSS sg13_hv_nmos w=8u l=1u ng=2 m=1 as=1p ad=1p ps=1u pd=1u
XMT S VSS VSS VSS sg13_hv_nmos w=4u l=20u ng=1 m=1 as=1p ad=1p ps=1u pd=1u
.ends
