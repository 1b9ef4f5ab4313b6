v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull_hs_core, mirrored composite input stage} -1900 -1040 0 0 0.6 0.6 {}
T {Typed out by scripts/xschem_sheet.py from errnull_hs_core.txt} -1900 -1000 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} -300 600 0 0 {name=M9a l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 600 0 0 {name=M9b l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=M9c l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=M9d l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 400 0 0 {name=M9Ca l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 400 0 0 {name=M9Cb l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=M9Cc l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=M9Cd l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1900 200 0 0 {name=M1a l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1700 200 0 0 {name=M1b l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 200 0 0 {name=M1c l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 200 0 0 {name=M1d l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 200 0 0 {name=M1e l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 200 0 0 {name=M1f l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 200 0 0 {name=M1g l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 200 0 0 {name=M1h l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 200 0 1 {name=M2a l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 200 0 1 {name=M2b l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 1 {name=M2c l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 1 {name=M2d l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 1 {name=M2e l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 1 {name=M2f l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 1 {name=M2g l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 1 {name=M2h l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {sg13g2_pr/sg13_hv_pmos.sym} -1900 0 0 0 {name=M3a l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} -1700 0 0 0 {name=M3b l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 0 0 0 {name=M3c l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 0 0 0 {name=M3d l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 0 0 0 {name=M3e l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 0 0 0 {name=M3f l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 0 0 0 {name=M3g l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 0 0 0 {name=M3h l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 0 0 1 {name=M4a l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 1 {name=M4b l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 1 {name=M4c l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 1 {name=M4d l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 1 {name=M4e l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 1 {name=M4f l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 1 {name=M4g l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 1 {name=M4h l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 40 2 1 {name=MC l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {sg13g2_pr/sg13_hv_nmos.sym} -2140 600 0 0 {name=MIG l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 600 0 1 {name=MIB l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/rppd.sym} 3200 140 0 0 {name=RF1 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3200 220 0 0 {name=RF2 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3800 330 2 1 {name=CF model=cap_cmim w=36u l=36u spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 600 0 0 {name=M10a l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=M10b l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 400 0 1 {name=M5 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 400 0 0 {name=M6 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 0 0 0 {name=M7 l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 0 0 1 {name=M8 l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
T {M9a to M9d: tail unit, the bias diode's size, 10 uA; tail unit, 40 uA in all for gm1} -1800 -800 0 0 0.25 0.25 {}
T {M9Ca to M9Cd: tail cascode for CMRR} -1800 -770 0 0 0.25 0.25 {}
T {M1a to M1h: pair unit, 160 um2, the NMOS A_VT needs 2.4 times the PMOS area; pair unit, 1280 um2 per side} -1800 -740 0 0 0.25 0.25 {}
T {M2a to M2h: pair unit} -1800 -710 0 0 0.25 0.25 {}
T {M3a to M3h: load unit, 1600 um2 per side} -1800 -680 0 0 0.25 0.25 {}
T {M4a to M4h: load unit} -1800 -650 0 0 0.25 0.25 {}
T {MC: clamp, 5 uA, source on A} -1800 -620 0 0 0.25 0.25 {}
T {MIG: clamp current out of G, L 20 for low gm} -1800 -590 0 0 0.25 0.25 {}
T {MIB: matched clamp current out of B} -1800 -560 0 0 0.25 0.25 {}
T {RF1: 50 kOhm half of the filter} -1800 -530 0 0 0.25 0.25 {}
T {RF2: 100 kOhm in all} -1800 -500 0 0 0.25 0.25 {}
T {CF: 2 pF} -1800 -470 0 0 0.25 0.25 {}
T {M10a to M10b: second tail unit, 10 uA; second tail unit, 20 uA in all for gm2} -1800 -440 0 0 0.25 0.25 {}
T {M5: second pair, gate on A through the filter} -1800 -410 0 0 0.25 0.25 {}
T {M6: second pair, gate on B} -1800 -380 0 0 0.25 0.25 {}
T {M7: output of the mirror, density of M11} -1800 -350 0 0 0.25 0.25 {}
T {M8: mirror diode} -1800 -320 0 0 0.25 0.25 {}
N -280 570 -280 500 {}
N -320 600 -320 655 {}
N -280 630 -280 720 {}
N -280 600 -280 630 {}
N -80 570 -80 500 {}
N -120 600 -120 655 {}
N -80 630 -80 720 {}
N -80 600 -80 630 {}
N 120 570 120 500 {}
N 80 600 80 655 {}
N 120 630 120 720 {}
N 120 600 120 630 {}
N 320 570 320 500 {}
N 280 600 280 655 {}
N 320 630 320 720 {}
N 320 600 320 630 {}
N -280 370 -280 300 {}
N -320 400 -320 455 {}
N -280 430 -280 500 {}
N -280 400 -270 400 {}
N -270 400 -270 350 {}
N -270 350 -230 350 {}
N -80 370 -80 300 {}
N -120 400 -120 455 {}
N -80 430 -80 500 {}
N -80 400 -70 400 {}
N -70 400 -70 350 {}
N -70 350 -30 350 {}
N 120 370 120 300 {}
N 80 400 80 455 {}
N 120 430 120 500 {}
N 120 400 130 400 {}
N 130 400 130 350 {}
N 130 350 170 350 {}
N 320 370 320 300 {}
N 280 400 280 455 {}
N 320 430 320 500 {}
N 320 400 330 400 {}
N 330 400 330 350 {}
N 330 350 370 350 {}
N -1880 170 -1880 100 {}
N -1920 200 -1920 255 {}
N -1880 230 -1880 300 {}
N -1880 200 -1870 200 {}
N -1870 200 -1870 150 {}
N -1870 150 -1830 150 {}
N -1680 170 -1680 100 {}
N -1720 200 -1720 255 {}
N -1680 230 -1680 300 {}
N -1680 200 -1670 200 {}
N -1670 200 -1670 150 {}
N -1670 150 -1630 150 {}
N -1480 170 -1480 100 {}
N -1520 200 -1520 255 {}
N -1480 230 -1480 300 {}
N -1480 200 -1470 200 {}
N -1470 200 -1470 150 {}
N -1470 150 -1430 150 {}
N -1280 170 -1280 100 {}
N -1320 200 -1320 255 {}
N -1280 230 -1280 300 {}
N -1280 200 -1270 200 {}
N -1270 200 -1270 150 {}
N -1270 150 -1230 150 {}
N -1080 170 -1080 100 {}
N -1120 200 -1120 255 {}
N -1080 230 -1080 300 {}
N -1080 200 -1070 200 {}
N -1070 200 -1070 150 {}
N -1070 150 -1030 150 {}
N -880 170 -880 100 {}
N -920 200 -920 255 {}
N -880 230 -880 300 {}
N -880 200 -870 200 {}
N -870 200 -870 150 {}
N -870 150 -830 150 {}
N -680 170 -680 100 {}
N -720 200 -720 255 {}
N -680 230 -680 300 {}
N -680 200 -670 200 {}
N -670 200 -670 150 {}
N -670 150 -630 150 {}
N -480 170 -480 100 {}
N -520 200 -520 255 {}
N -480 230 -480 300 {}
N -480 200 -470 200 {}
N -470 200 -470 150 {}
N -470 150 -430 150 {}
N 1880 170 1880 100 {}
N 1920 200 1920 255 {}
N 1880 230 1880 300 {}
N 1880 200 1870 200 {}
N 1870 200 1870 150 {}
N 1870 150 1830 150 {}
N 1680 170 1680 100 {}
N 1720 200 1720 255 {}
N 1680 230 1680 300 {}
N 1680 200 1670 200 {}
N 1670 200 1670 150 {}
N 1670 150 1630 150 {}
N 1480 170 1480 100 {}
N 1520 200 1520 255 {}
N 1480 230 1480 300 {}
N 1480 200 1470 200 {}
N 1470 200 1470 150 {}
N 1470 150 1430 150 {}
N 1280 170 1280 100 {}
N 1320 200 1320 255 {}
N 1280 230 1280 300 {}
N 1280 200 1270 200 {}
N 1270 200 1270 150 {}
N 1270 150 1230 150 {}
N 1080 170 1080 100 {}
N 1120 200 1120 255 {}
N 1080 230 1080 300 {}
N 1080 200 1070 200 {}
N 1070 200 1070 150 {}
N 1070 150 1030 150 {}
N 880 170 880 100 {}
N 920 200 920 255 {}
N 880 230 880 300 {}
N 880 200 870 200 {}
N 870 200 870 150 {}
N 870 150 830 150 {}
N 680 170 680 100 {}
N 720 200 720 255 {}
N 680 230 680 300 {}
N 680 200 670 200 {}
N 670 200 670 150 {}
N 670 150 630 150 {}
N 480 170 480 100 {}
N 520 200 520 255 {}
N 480 230 480 300 {}
N 480 200 470 200 {}
N 470 200 470 150 {}
N 470 150 430 150 {}
N -1880 -30 -1880 -120 {}
N -1920 0 -1920 -55 {}
N -1880 30 -1880 100 {}
N -1880 0 -1880 -30 {}
N -1680 -30 -1680 -120 {}
N -1720 0 -1720 -55 {}
N -1680 30 -1680 100 {}
N -1680 0 -1680 -30 {}
N -1480 -30 -1480 -120 {}
N -1520 0 -1520 -55 {}
N -1480 30 -1480 100 {}
N -1480 0 -1480 -30 {}
N -1280 -30 -1280 -120 {}
N -1320 0 -1320 -55 {}
N -1280 30 -1280 100 {}
N -1280 0 -1280 -30 {}
N -1080 -30 -1080 -120 {}
N -1120 0 -1120 -55 {}
N -1080 30 -1080 100 {}
N -1080 0 -1080 -30 {}
N -880 -30 -880 -120 {}
N -920 0 -920 -55 {}
N -880 30 -880 100 {}
N -880 0 -880 -30 {}
N -680 -30 -680 -120 {}
N -720 0 -720 -55 {}
N -680 30 -680 100 {}
N -680 0 -680 -30 {}
N -480 -30 -480 -120 {}
N -520 0 -520 -55 {}
N -480 30 -480 100 {}
N -480 0 -480 -30 {}
N 1880 -30 1880 -120 {}
N 1920 0 1920 -55 {}
N 1880 30 1880 100 {}
N 1880 0 1880 -30 {}
N 1680 -30 1680 -120 {}
N 1720 0 1720 -55 {}
N 1680 30 1680 100 {}
N 1680 0 1680 -30 {}
N 1480 -30 1480 -120 {}
N 1520 0 1520 -55 {}
N 1480 30 1480 100 {}
N 1480 0 1480 -30 {}
N 1280 -30 1280 -120 {}
N 1320 0 1320 -55 {}
N 1280 30 1280 100 {}
N 1280 0 1280 -30 {}
N 1080 -30 1080 -120 {}
N 1120 0 1120 -55 {}
N 1080 30 1080 100 {}
N 1080 0 1080 -30 {}
N 880 -30 880 -120 {}
N 920 0 920 -55 {}
N 880 30 880 100 {}
N 880 0 880 -30 {}
N 680 -30 680 -120 {}
N 720 0 720 -55 {}
N 680 30 680 100 {}
N 680 0 680 -30 {}
N 480 -30 480 -120 {}
N 520 0 520 -55 {}
N 480 30 480 100 {}
N 480 0 480 -30 {}
N -80 70 -80 100 {}
N -80 10 -80 -55 {}
N -80 40 -70 40 {}
N -70 40 -70 -10 {}
N -70 -10 -30 -10 {}
N -2120 630 -2120 720 {}
N -2120 570 -2120 -55 {}
N -2120 600 -2120 630 {}
N 2120 630 2120 720 {}
N 2120 570 2120 100 {}
N 2120 600 2120 630 {}
N 3200 170 3200 180 {}
N 3200 190 3200 180 {}
N 3200 250 3200 400 {}
N 3800 360 3800 400 {}
N 2620 570 2620 500 {}
N 2580 600 2580 655 {}
N 2620 630 2620 720 {}
N 2620 600 2620 630 {}
N 2820 570 2820 500 {}
N 2780 600 2780 655 {}
N 2820 630 2820 720 {}
N 2820 600 2820 630 {}
N 2840 430 2840 500 {}
N 2840 370 2840 100 {}
N 2840 400 2830 400 {}
N 2830 400 2830 350 {}
N 2830 350 2790 350 {}
N 2560 430 2560 500 {}
N 2560 370 2560 100 {}
N 2560 400 2570 400 {}
N 2570 400 2570 350 {}
N 2570 350 2610 350 {}
N 2840 30 2840 100 {}
N 2840 -30 2840 -120 {}
N 2840 0 2840 -30 {}
N 2560 30 2560 100 {}
N 2560 -30 2560 -120 {}
N 2560 0 2560 -30 {}
N 2700 0 2700 100 {}
N -1940 -120 -1880 -120 {}
N -1880 -120 -1680 -120 {}
N -1680 -120 -1480 -120 {}
N -1480 -120 -1280 -120 {}
N -1280 -120 -1080 -120 {}
N -1080 -120 -880 -120 {}
N -880 -120 -680 -120 {}
N -680 -120 -480 -120 {}
N -480 -120 480 -120 {}
N 480 -120 680 -120 {}
N 680 -120 880 -120 {}
N 880 -120 1080 -120 {}
N 1080 -120 1280 -120 {}
N 1280 -120 1480 -120 {}
N 1480 -120 1680 -120 {}
N 1680 -120 1880 -120 {}
N 1880 -120 2560 -120 {}
N 2560 -120 2840 -120 {}
N -2120 -55 -1920 -55 {}
N -1920 -55 -1720 -55 {}
N -1720 -55 -1520 -55 {}
N -1520 -55 -1320 -55 {}
N -1320 -55 -1120 -55 {}
N -1120 -55 -920 -55 {}
N -920 -55 -720 -55 {}
N -720 -55 -520 -55 {}
N -520 -55 -80 -55 {}
N -80 -55 520 -55 {}
N 520 -55 720 -55 {}
N 720 -55 920 -55 {}
N 920 -55 1120 -55 {}
N 1120 -55 1320 -55 {}
N 1320 -55 1520 -55 {}
N 1520 -55 1720 -55 {}
N 1720 -55 1920 -55 {}
N 2600 0 2700 0 {}
N 2700 0 2800 0 {}
N -1880 100 -1680 100 {}
N -1680 100 -1480 100 {}
N -1480 100 -1280 100 {}
N -1280 100 -1080 100 {}
N -1080 100 -880 100 {}
N -880 100 -680 100 {}
N -680 100 -480 100 {}
N -480 100 -80 100 {}
N -80 100 -20 100 {}
N 480 100 680 100 {}
N 680 100 880 100 {}
N 880 100 1080 100 {}
N 1080 100 1280 100 {}
N 1280 100 1480 100 {}
N 1480 100 1680 100 {}
N 1680 100 1880 100 {}
N 1880 100 2120 100 {}
N 2120 100 2180 100 {}
N 2560 100 2700 100 {}
N 2840 100 2900 100 {}
N -1980 255 -1920 255 {}
N -1920 255 -1720 255 {}
N -1720 255 -1520 255 {}
N -1520 255 -1320 255 {}
N -1320 255 -1120 255 {}
N -1120 255 -920 255 {}
N -920 255 -720 255 {}
N -720 255 -520 255 {}
N 520 255 720 255 {}
N 720 255 920 255 {}
N 920 255 1120 255 {}
N 1120 255 1320 255 {}
N 1320 255 1520 255 {}
N 1520 255 1720 255 {}
N 1720 255 1920 255 {}
N 1920 255 1980 255 {}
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
N 2880 400 3200 400 {}
N 3200 400 3800 400 {}
N -380 455 -320 455 {}
N -320 455 -120 455 {}
N -120 455 80 455 {}
N 80 455 280 455 {}
N -280 500 -80 500 {}
N -80 500 120 500 {}
N 120 500 320 500 {}
N 2560 500 2620 500 {}
N 2620 500 2820 500 {}
N 2820 500 2840 500 {}
N -380 655 -320 655 {}
N -320 655 -120 655 {}
N -120 655 80 655 {}
N 80 655 280 655 {}
N 280 655 2580 655 {}
N 2580 655 2780 655 {}
N -2180 720 -2120 720 {}
N -2120 720 -280 720 {}
N -280 720 -80 720 {}
N -80 720 120 720 {}
N 120 720 320 720 {}
N 320 720 2120 720 {}
N 2120 720 2620 720 {}
N 2620 720 2820 720 {}
C {lab_pin.sym} -230 350 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -30 350 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 170 350 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 370 350 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -1830 150 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -1630 150 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -1430 150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -1230 150 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -1030 150 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -830 150 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -630 150 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -430 150 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 1830 150 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1630 150 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1430 150 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1230 150 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1030 150 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 830 150 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 630 150 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 430 150 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} -120 40 0 0 {name=l21 lab=VBC}
C {lab_pin.sym} -30 -10 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -2160 600 0 0 {name=l23 lab=VBI}
C {lab_pin.sym} 2160 600 0 1 {name=l24 lab=VBI}
C {lab_pin.sym} 3200 110 0 0 {name=l25 lab=A}
C {lab_pin.sym} 3800 300 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 2790 350 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 2520 400 0 0 {name=l28 lab=B}
C {lab_pin.sym} 2610 350 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} -1940 -120 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} -20 100 0 1 {name=l31 lab=A}
C {lab_pin.sym} 2180 100 0 1 {name=l32 lab=B}
C {lab_pin.sym} 2900 100 0 1 {name=l33 lab=D}
C {lab_pin.sym} -1980 255 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 1980 255 0 1 {name=l35 lab=INP}
C {lab_pin.sym} -380 455 0 0 {name=l36 lab=VBT2}
C {lab_pin.sym} -380 655 0 0 {name=l37 lab=VBT1}
C {lab_pin.sym} -2180 720 0 0 {name=l38 lab=VSS}
C {lab_wire.sym} -2020 -55 0 0 {name=n1 lab=G}
C {lab_wire.sym} 2650 0 0 0 {name=n2 lab=E}
C {lab_wire.sym} 3200 180 0 0 {name=n3 lab=AF1}
C {lab_wire.sym} -1780 300 0 0 {name=n4 lab=S1}
C {lab_wire.sym} 3040 400 0 0 {name=n5 lab=AF}
C {lab_wire.sym} -180 500 0 0 {name=n6 lab=T1}
C {lab_wire.sym} 2590 500 0 0 {name=n7 lab=S2}
