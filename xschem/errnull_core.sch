v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull_core, composite input stage} -1900 -1040 0 0 0.6 0.6 {}
T {Typed out by scripts/xschem_sheet.py from errnull_core.txt} -1900 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -2200 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -2200 -770 0 0 {name=p2 lab=VSS}
C {ipin.sym} -2200 -740 0 0 {name=p3 lab=INP}
C {ipin.sym} -2200 -710 0 0 {name=p4 lab=INN}
C {opin.sym} -2200 -680 0 0 {name=p5 lab=B}
C {opin.sym} -2200 -650 0 0 {name=p6 lab=D}
C {ipin.sym} -2200 -620 0 0 {name=p7 lab=VBT1}
C {ipin.sym} -2200 -590 0 0 {name=p8 lab=VBT2}
C {ipin.sym} -2200 -560 0 0 {name=p9 lab=VBC}
C {ipin.sym} -2200 -530 0 0 {name=p10 lab=VBI}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 0 0 0 {name=M9a l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 0 0 0 {name=M9b l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=M9c l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M9d l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 200 0 0 {name=M9Ca l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 200 0 0 {name=M9Cb l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=M9Cc l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=M9Cd l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} -1900 400 0 0 {name=M1a l=1.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.96p ad=10.26p ps=74.88u pd=56.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} -1700 400 0 0 {name=M1b l=1.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.96p ad=10.26p ps=74.88u pd=56.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 400 0 0 {name=M1c l=1.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.96p ad=10.26p ps=74.88u pd=56.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 400 0 0 {name=M1d l=1.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.96p ad=10.26p ps=74.88u pd=56.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 400 0 0 {name=M1e l=1.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.96p ad=10.26p ps=74.88u pd=56.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 400 0 0 {name=M1f l=1.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.96p ad=10.26p ps=74.88u pd=56.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 400 0 0 {name=M1g l=1.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.96p ad=10.26p ps=74.88u pd=56.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 400 0 0 {name=M1h l=1.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.96p ad=10.26p ps=74.88u pd=56.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 400 0 1 {name=M2a l=1.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.96p ad=10.26p ps=74.88u pd=56.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 400 0 1 {name=M2b l=1.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.96p ad=10.26p ps=74.88u pd=56.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 1 {name=M2c l=1.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.96p ad=10.26p ps=74.88u pd=56.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 400 0 1 {name=M2d l=1.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.96p ad=10.26p ps=74.88u pd=56.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 400 0 1 {name=M2e l=1.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.96p ad=10.26p ps=74.88u pd=56.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 1 {name=M2f l=1.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.96p ad=10.26p ps=74.88u pd=56.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 400 0 1 {name=M2g l=1.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.96p ad=10.26p ps=74.88u pd=56.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 1 {name=M2h l=1.5u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.96p ad=10.26p ps=74.88u pd=56.28u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1900 600 0 0 {name=M3a l=12u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1700 600 0 0 {name=M3b l=12u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 600 0 0 {name=M3c l=12u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 600 0 0 {name=M3d l=12u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 600 0 0 {name=M3e l=12u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 600 0 0 {name=M3f l=12u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 600 0 0 {name=M3g l=12u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 600 0 0 {name=M3h l=12u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 600 0 1 {name=M4a l=12u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 600 0 1 {name=M4b l=12u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 1 {name=M4c l=12u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 1 {name=M4d l=12u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 600 0 1 {name=M4e l=12u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 1 {name=M4f l=12u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 600 0 1 {name=M4g l=12u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 1 {name=M4h l=12u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 600 2 1 {name=MC l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} -2140 0 0 0 {name=MIG l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 0 0 1 {name=MIB l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/rppd.sym} 3200 -20 0 0 {name=RF1 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3200 60 0 0 {name=RF2 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3200 260 0 0 {name=CF model=cap_cmim w=36u l=36u spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 0 0 0 {name=M10 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 200 0 1 {name=M5 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 200 0 0 {name=M6 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 600 0 0 {name=M7 l=0.5u w=10.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.536p ad=1.976p ps=22.16u pd=11.16u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 600 0 1 {name=M8 l=0.5u w=10.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.536p ad=1.976p ps=22.16u pd=11.16u}
T {M9a to M9d: tail unit, 10 uA at 0.4 V overdrive; tail unit, 40 uA in all for gm1} -1800 -800 0 0 0.25 0.25 {}
T {M9Ca to M9Cd: tail cascode for CMRR} -1800 -770 0 0 0.25 0.25 {}
T {M1a to M1h: pair unit, 81 um2 for offset and 1/f noise; pair unit, 648 um2 per side} -1800 -740 0 0 0.25 0.25 {}
T {M2a to M2h: pair unit} -1800 -710 0 0 0.25 0.25 {}
T {M3a to M3h: load unit, L 12 cuts its flicker at the input, A at 0.45 V keeps it saturated; load unit, 960 um2 per side} -1800 -680 0 0 0.25 0.25 {}
T {M4a to M4h: load unit} -1800 -650 0 0 0.25 0.25 {}
T {MC: clamp, 5 uA in weak inversion, gm above 2 gm3 CA/CG} -1800 -620 0 0 0.25 0.25 {}
T {MIG: clamp current into G, L 20 for low gm, so little noise into G} -1800 -590 0 0 0.25 0.25 {}
T {MIB: matched clamp current into B} -1800 -560 0 0 0.25 0.25 {}
T {RF1: 50 kOhm half of the filter} -1800 -530 0 0 0.25 0.25 {}
T {RF2: 100 kOhm in all, corner near 0.8 MHz} -1800 -500 0 0 0.25 0.25 {}
T {CF: 2 pF} -1800 -470 0 0 0.25 0.25 {}
T {M10: second tail, 10 uA} -1800 -440 0 0 0.25 0.25 {}
T {M5: second pair, gate on A through the filter} -1800 -410 0 0 0.25 0.25 {}
T {M6: second pair, gate on B} -1800 -380 0 0 0.25 0.25 {}
T {M7: output of the mirror, density of M11} -1800 -350 0 0 0.25 0.25 {}
T {M8: mirror diode, 5 uA at the density of M11} -1800 -320 0 0 0.25 0.25 {}
N -280 -30 -280 -120 {}
N -320 0 -320 55 {}
N -280 30 -280 100 {}
N -280 0 -280 -30 {}
N -80 -30 -80 -120 {}
N -120 0 -120 55 {}
N -80 30 -80 100 {}
N -80 0 -80 -30 {}
N 120 -30 120 -120 {}
N 80 0 80 55 {}
N 120 30 120 100 {}
N 120 0 120 -30 {}
N 320 -30 320 -120 {}
N 280 0 280 55 {}
N 320 30 320 100 {}
N 320 0 320 -30 {}
N -280 170 -280 100 {}
N -320 200 -320 255 {}
N -280 230 -280 300 {}
N -280 200 -270 200 {}
N -270 200 -270 150 {}
N -270 150 -230 150 {}
N -80 170 -80 100 {}
N -120 200 -120 255 {}
N -80 230 -80 300 {}
N -80 200 -70 200 {}
N -70 200 -70 150 {}
N -70 150 -30 150 {}
N 120 170 120 100 {}
N 80 200 80 255 {}
N 120 230 120 300 {}
N 120 200 130 200 {}
N 130 200 130 150 {}
N 130 150 170 150 {}
N 320 170 320 100 {}
N 280 200 280 255 {}
N 320 230 320 300 {}
N 320 200 330 200 {}
N 330 200 330 150 {}
N 330 150 370 150 {}
N -1880 370 -1880 300 {}
N -1920 400 -1920 455 {}
N -1880 430 -1880 500 {}
N -1880 400 -1870 400 {}
N -1870 400 -1870 350 {}
N -1870 350 -1830 350 {}
N -1680 370 -1680 300 {}
N -1720 400 -1720 455 {}
N -1680 430 -1680 500 {}
N -1680 400 -1670 400 {}
N -1670 400 -1670 350 {}
N -1670 350 -1630 350 {}
N -1480 370 -1480 300 {}
N -1520 400 -1520 455 {}
N -1480 430 -1480 500 {}
N -1480 400 -1470 400 {}
N -1470 400 -1470 350 {}
N -1470 350 -1430 350 {}
N -1280 370 -1280 300 {}
N -1320 400 -1320 455 {}
N -1280 430 -1280 500 {}
N -1280 400 -1270 400 {}
N -1270 400 -1270 350 {}
N -1270 350 -1230 350 {}
N -1080 370 -1080 300 {}
N -1120 400 -1120 455 {}
N -1080 430 -1080 500 {}
N -1080 400 -1070 400 {}
N -1070 400 -1070 350 {}
N -1070 350 -1030 350 {}
N -880 370 -880 300 {}
N -920 400 -920 455 {}
N -880 430 -880 500 {}
N -880 400 -870 400 {}
N -870 400 -870 350 {}
N -870 350 -830 350 {}
N -680 370 -680 300 {}
N -720 400 -720 455 {}
N -680 430 -680 500 {}
N -680 400 -670 400 {}
N -670 400 -670 350 {}
N -670 350 -630 350 {}
N -480 370 -480 300 {}
N -520 400 -520 455 {}
N -480 430 -480 500 {}
N -480 400 -470 400 {}
N -470 400 -470 350 {}
N -470 350 -430 350 {}
N 1880 370 1880 300 {}
N 1920 400 1920 455 {}
N 1880 430 1880 500 {}
N 1880 400 1870 400 {}
N 1870 400 1870 350 {}
N 1870 350 1830 350 {}
N 1680 370 1680 300 {}
N 1720 400 1720 455 {}
N 1680 430 1680 500 {}
N 1680 400 1670 400 {}
N 1670 400 1670 350 {}
N 1670 350 1630 350 {}
N 1480 370 1480 300 {}
N 1520 400 1520 455 {}
N 1480 430 1480 500 {}
N 1480 400 1470 400 {}
N 1470 400 1470 350 {}
N 1470 350 1430 350 {}
N 1280 370 1280 300 {}
N 1320 400 1320 455 {}
N 1280 430 1280 500 {}
N 1280 400 1270 400 {}
N 1270 400 1270 350 {}
N 1270 350 1230 350 {}
N 1080 370 1080 300 {}
N 1120 400 1120 455 {}
N 1080 430 1080 500 {}
N 1080 400 1070 400 {}
N 1070 400 1070 350 {}
N 1070 350 1030 350 {}
N 880 370 880 300 {}
N 920 400 920 455 {}
N 880 430 880 500 {}
N 880 400 870 400 {}
N 870 400 870 350 {}
N 870 350 830 350 {}
N 680 370 680 300 {}
N 720 400 720 455 {}
N 680 430 680 500 {}
N 680 400 670 400 {}
N 670 400 670 350 {}
N 670 350 630 350 {}
N 480 370 480 300 {}
N 520 400 520 455 {}
N 480 430 480 500 {}
N 480 400 470 400 {}
N 470 400 470 350 {}
N 470 350 430 350 {}
N -1880 570 -1880 500 {}
N -1920 600 -1920 655 {}
N -1880 630 -1880 720 {}
N -1880 600 -1880 630 {}
N -1680 570 -1680 500 {}
N -1720 600 -1720 655 {}
N -1680 630 -1680 720 {}
N -1680 600 -1680 630 {}
N -1480 570 -1480 500 {}
N -1520 600 -1520 655 {}
N -1480 630 -1480 720 {}
N -1480 600 -1480 630 {}
N -1280 570 -1280 500 {}
N -1320 600 -1320 655 {}
N -1280 630 -1280 720 {}
N -1280 600 -1280 630 {}
N -1080 570 -1080 500 {}
N -1120 600 -1120 655 {}
N -1080 630 -1080 720 {}
N -1080 600 -1080 630 {}
N -880 570 -880 500 {}
N -920 600 -920 655 {}
N -880 630 -880 720 {}
N -880 600 -880 630 {}
N -680 570 -680 500 {}
N -720 600 -720 655 {}
N -680 630 -680 720 {}
N -680 600 -680 630 {}
N -480 570 -480 500 {}
N -520 600 -520 655 {}
N -480 630 -480 720 {}
N -480 600 -480 630 {}
N 1880 570 1880 500 {}
N 1920 600 1920 655 {}
N 1880 630 1880 720 {}
N 1880 600 1880 630 {}
N 1680 570 1680 500 {}
N 1720 600 1720 655 {}
N 1680 630 1680 720 {}
N 1680 600 1680 630 {}
N 1480 570 1480 500 {}
N 1520 600 1520 655 {}
N 1480 630 1480 720 {}
N 1480 600 1480 630 {}
N 1280 570 1280 500 {}
N 1320 600 1320 655 {}
N 1280 630 1280 720 {}
N 1280 600 1280 630 {}
N 1080 570 1080 500 {}
N 1120 600 1120 655 {}
N 1080 630 1080 720 {}
N 1080 600 1080 630 {}
N 880 570 880 500 {}
N 920 600 920 655 {}
N 880 630 880 720 {}
N 880 600 880 630 {}
N 680 570 680 500 {}
N 720 600 720 655 {}
N 680 630 680 720 {}
N 680 600 680 630 {}
N 480 570 480 500 {}
N 520 600 520 655 {}
N 480 630 480 720 {}
N 480 600 480 630 {}
N -80 570 -80 500 {}
N -80 630 -80 655 {}
N -80 600 -70 600 {}
N -70 600 -70 550 {}
N -70 550 -30 550 {}
N -2120 -30 -2120 -120 {}
N -2120 30 -2120 655 {}
N -2120 0 -2120 -30 {}
N 2120 -30 2120 -120 {}
N 2120 30 2120 500 {}
N 2120 0 2120 -30 {}
N 3200 10 3200 20 {}
N 3200 30 3200 20 {}
N 3200 90 3200 200 {}
N 3200 230 3200 200 {}
N 3200 290 3200 720 {}
N 2700 -30 2700 -120 {}
N 2660 0 2660 55 {}
N 2700 30 2700 100 {}
N 2700 0 2700 -30 {}
N 2840 170 2840 100 {}
N 2840 230 2840 500 {}
N 2840 200 2830 200 {}
N 2830 200 2830 150 {}
N 2830 150 2790 150 {}
N 2560 170 2560 100 {}
N 2560 230 2560 500 {}
N 2560 200 2570 200 {}
N 2570 200 2570 150 {}
N 2570 150 2610 150 {}
N 2840 570 2840 500 {}
N 2840 630 2840 720 {}
N 2840 600 2840 630 {}
N 2560 570 2560 500 {}
N 2560 630 2560 720 {}
N 2560 600 2560 630 {}
N 2700 500 2700 600 {}
N -2180 -120 -2120 -120 {}
N -2120 -120 -280 -120 {}
N -280 -120 -80 -120 {}
N -80 -120 120 -120 {}
N 120 -120 320 -120 {}
N 320 -120 2120 -120 {}
N 2120 -120 2700 -120 {}
N -380 55 -320 55 {}
N -320 55 -120 55 {}
N -120 55 80 55 {}
N 80 55 280 55 {}
N 280 55 2660 55 {}
N -280 100 -80 100 {}
N -80 100 120 100 {}
N 120 100 320 100 {}
N 2560 100 2700 100 {}
N 2700 100 2840 100 {}
N 2880 200 3200 200 {}
N -380 255 -320 255 {}
N -320 255 -120 255 {}
N -120 255 80 255 {}
N 80 255 280 255 {}
N -1880 300 -1680 300 {}
N -1680 300 -1480 300 {}
N -1480 300 -1280 300 {}
N -1280 300 -1080 300 {}
N -1080 300 -880 300 {}
N -880 300 -680 300 {}
N -680 300 -480 300 {}
N -480 300 -280 300 {}
N -280 300 -80 300 {}
N -80 300 120 300 {}
N 120 300 320 300 {}
N 320 300 480 300 {}
N 480 300 680 300 {}
N 680 300 880 300 {}
N 880 300 1080 300 {}
N 1080 300 1280 300 {}
N 1280 300 1480 300 {}
N 1480 300 1680 300 {}
N 1680 300 1880 300 {}
N -1980 455 -1920 455 {}
N -1920 455 -1720 455 {}
N -1720 455 -1520 455 {}
N -1520 455 -1320 455 {}
N -1320 455 -1120 455 {}
N -1120 455 -920 455 {}
N -920 455 -720 455 {}
N -720 455 -520 455 {}
N 520 455 720 455 {}
N 720 455 920 455 {}
N 920 455 1120 455 {}
N 1120 455 1320 455 {}
N 1320 455 1520 455 {}
N 1520 455 1720 455 {}
N 1720 455 1920 455 {}
N 1920 455 1980 455 {}
N -1880 500 -1680 500 {}
N -1680 500 -1480 500 {}
N -1480 500 -1280 500 {}
N -1280 500 -1080 500 {}
N -1080 500 -880 500 {}
N -880 500 -680 500 {}
N -680 500 -480 500 {}
N -480 500 -80 500 {}
N -80 500 -20 500 {}
N 480 500 680 500 {}
N 680 500 880 500 {}
N 880 500 1080 500 {}
N 1080 500 1280 500 {}
N 1280 500 1480 500 {}
N 1480 500 1680 500 {}
N 1680 500 1880 500 {}
N 1880 500 2120 500 {}
N 2120 500 2180 500 {}
N 2560 500 2700 500 {}
N 2840 500 2900 500 {}
N 2600 600 2700 600 {}
N 2700 600 2800 600 {}
N -2120 655 -1920 655 {}
N -1920 655 -1720 655 {}
N -1720 655 -1520 655 {}
N -1520 655 -1320 655 {}
N -1320 655 -1120 655 {}
N -1120 655 -920 655 {}
N -920 655 -720 655 {}
N -720 655 -520 655 {}
N -520 655 -80 655 {}
N -80 655 520 655 {}
N 520 655 720 655 {}
N 720 655 920 655 {}
N 920 655 1120 655 {}
N 1120 655 1320 655 {}
N 1320 655 1520 655 {}
N 1520 655 1720 655 {}
N 1720 655 1920 655 {}
N -1940 720 -1880 720 {}
N -1880 720 -1680 720 {}
N -1680 720 -1480 720 {}
N -1480 720 -1280 720 {}
N -1280 720 -1080 720 {}
N -1080 720 -880 720 {}
N -880 720 -680 720 {}
N -680 720 -480 720 {}
N -480 720 480 720 {}
N 480 720 680 720 {}
N 680 720 880 720 {}
N 880 720 1080 720 {}
N 1080 720 1280 720 {}
N 1280 720 1480 720 {}
N 1480 720 1680 720 {}
N 1680 720 1880 720 {}
N 1880 720 2560 720 {}
N 2560 720 2840 720 {}
N 2840 720 3200 720 {}
C {lab_pin.sym} -230 150 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -30 150 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 170 150 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 370 150 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -1830 350 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -1630 350 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -1430 350 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -1230 350 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -1030 350 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -830 350 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -630 350 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -430 350 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 1830 350 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1630 350 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 1430 350 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1230 350 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1030 350 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 830 350 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 630 350 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 430 350 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} -120 600 0 0 {name=l21 lab=VBC}
C {lab_pin.sym} -30 550 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -2160 0 0 0 {name=l23 lab=VBI}
C {lab_pin.sym} 2160 0 0 1 {name=l24 lab=VBI}
C {lab_pin.sym} 3200 -50 0 0 {name=l25 lab=A}
C {lab_pin.sym} 2790 150 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 2520 200 0 0 {name=l27 lab=B}
C {lab_pin.sym} 2610 150 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} -2180 -120 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -380 55 0 0 {name=l30 lab=VBT1}
C {lab_pin.sym} -380 255 0 0 {name=l31 lab=VBT2}
C {lab_pin.sym} -1980 455 0 0 {name=l32 lab=INN}
C {lab_pin.sym} 1980 455 0 1 {name=l33 lab=INP}
C {lab_pin.sym} -20 500 0 1 {name=l34 lab=A}
C {lab_pin.sym} 2180 500 0 1 {name=l35 lab=B}
C {lab_pin.sym} 2900 500 0 1 {name=l36 lab=D}
C {lab_pin.sym} -1940 720 0 0 {name=l37 lab=VSS}
C {lab_wire.sym} 3200 20 0 0 {name=n1 lab=AF1}
C {lab_wire.sym} -180 100 0 0 {name=n2 lab=T1}
C {lab_wire.sym} 2630 100 0 0 {name=n3 lab=S2}
C {lab_wire.sym} 3040 200 0 0 {name=n4 lab=AF}
C {lab_wire.sym} -1780 300 0 0 {name=n5 lab=S1}
C {lab_wire.sym} 2630 500 0 0 {name=n6 lab=E}
C {lab_wire.sym} -2020 655 0 0 {name=n7 lab=G}
