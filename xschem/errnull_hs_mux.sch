v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull_hs_mux, transmission-gate test mux near VDD} 0 -240 0 0 0.6 0.6 {}
T {Typed out by scripts/xschem_sheet.py from errnull_hs_mux.txt} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p3 lab=NETP}
C {ipin.sym} -300 90 0 0 {name=p4 lab=NETN}
C {ipin.sym} -300 120 0 0 {name=p5 lab=SENSE_P}
C {ipin.sym} -300 150 0 0 {name=p6 lab=SENSE_N}
C {ipin.sym} -300 180 0 0 {name=p7 lab=OUT}
C {iopin.sym} -300 210 0 0 {name=p8 lab=ATEST}
C {ipin.sym} -300 240 0 0 {name=p9 lab=IMON}
C {opin.sym} -300 270 0 0 {name=p10 lab=INP}
C {opin.sym} -300 300 0 0 {name=p11 lab=INN}
C {ipin.sym} -300 330 0 0 {name=p12 lab=OFF}
C {ipin.sym} -300 360 0 0 {name=p13 lab=OFF_B}
C {ipin.sym} -300 390 0 0 {name=p14 lab=SHORT}
C {ipin.sym} -300 420 0 0 {name=p15 lab=SHORT_B}
C {ipin.sym} -300 450 0 0 {name=p16 lab=ATST}
C {ipin.sym} -300 480 0 0 {name=p17 lab=ATST_B}
C {ipin.sym} -300 510 0 0 {name=p18 lab=BIAS}
C {ipin.sym} -300 540 0 0 {name=p19 lab=BIAS_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=NETP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=OFF_B}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {off near VDD, kept as in the low-side mux} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=M2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=NETP}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=OFF}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=INP}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VDD}
T {passes NETP near VDD, about 1 kOhm for low noise} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=SENSE_P}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=OFF}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=INP}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {as M7, so INP and INN carry the same charge} 660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=M4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=SENSE_P}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=OFF_B}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=INP}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VDD}
T {as M8, matched leakage and capacitance} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=NETN}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=OFF_B}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=INN}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=VSS}
T {mirror of M1} 1380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M6 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=NETN}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=OFF}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=INN}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VDD}
T {mirror of M2} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M7 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=OFF}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=INN}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSS}
T {off near VDD, kept as in the low-side mux} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 260 0 0 {name=M8 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 380 290 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 340 260 0 0 {name=l30 lab=OFF_B}
C {lab_pin.sym} 380 230 0 1 {name=l31 lab=INN}
C {lab_pin.sym} 380 260 0 1 {name=l32 lab=VDD}
T {closes the unity-gain loop with OUT near VDD - 0.3 V} 300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 260 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 740 230 0 1 {name=l33 lab=SENSE_P}
C {lab_pin.sym} 700 260 0 0 {name=l34 lab=SHORT}
C {lab_pin.sym} 740 290 0 1 {name=l35 lab=SENSE_N}
C {lab_pin.sym} 740 260 0 1 {name=l36 lab=VSS}
T {off near VDD, kept for a rail pulled low} 660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 260 0 0 {name=M10 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 1100 290 0 1 {name=l37 lab=SENSE_P}
C {lab_pin.sym} 1060 260 0 0 {name=l38 lab=SHORT_B}
C {lab_pin.sym} 1100 230 0 1 {name=l39 lab=SENSE_N}
C {lab_pin.sym} 1100 260 0 1 {name=l40 lab=VDD}
T {the short near VDD, about 0.5 kOhm, Vos/110 kOhm across it} 1020 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 260 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1460 230 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 1420 260 0 0 {name=l42 lab=ATST}
C {lab_pin.sym} 1460 290 0 1 {name=l43 lab=T}
C {lab_pin.sym} 1460 260 0 1 {name=l44 lab=VSS}
T {in series with 10 kOhm, minimum L} 1380 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 260 0 0 {name=M12 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1820 290 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 1780 260 0 0 {name=l46 lab=ATST_B}
C {lab_pin.sym} 1820 230 0 1 {name=l47 lab=T}
C {lab_pin.sym} 1820 260 0 1 {name=l48 lab=VDD}
T {OUT near VDD in offset mode, at VREF in CMRR mode} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=IMON}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=BIAS}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=T}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VSS}
T {IMON near 1.1 V, 2.7 kOhm is small beside the pad resistor} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 520 0 0 {name=M14 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 380 550 0 1 {name=l53 lab=IMON}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=BIAS_B}
C {lab_pin.sym} 380 490 0 1 {name=l55 lab=T}
C {lab_pin.sym} 380 520 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/rppd.sym} 720 520 0 0 {name=R1 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 490 0 1 {name=l57 lab=T}
C {lab_pin.sym} 720 550 0 1 {name=l58 lab=ATEST}
T {one network unit, isolates pad and tester capacitance from the loop} 660 580 0 0 0.2 0.2 {}
