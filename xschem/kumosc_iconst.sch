v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kumosc_iconst: typed out by tools/cir2sch.py from cells/kumosc_iconst.cir} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p2 lab=VG}
C {iopin.sym} -200 120 0 0 {name=p3 lab=VA}
C {iopin.sym} -200 160 0 0 {name=p4 lab=VB}
C {iopin.sym} -200 200 0 0 {name=p5 lab=VOTA}
C {iopin.sym} -200 240 0 0 {name=p6 lab=IB_OTA1}
C {iopin.sym} -200 280 0 0 {name=p7 lab=IB_OTA2}
C {iopin.sym} -200 320 0 0 {name=p8 lab=IB_CTAT}
C {iopin.sym} -200 360 0 0 {name=p9 lab=IB_CAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 40 0 0 {name=MM1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=VG}
C {lab_pin.sym} 80 40 0 1 {name=l2 sig_type=std_logic lab=VG}
C {lab_pin.sym} 120 10 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 40 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {constant master} 60 -20 0 0 0.25 0.25 {}
T {eight units, for the pole at VG} 160 20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=MM2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 230 0 0 {name=l5 sig_type=std_logic lab=VG}
C {lab_pin.sym} 80 200 0 1 {name=l6 sig_type=std_logic lab=VG}
C {lab_pin.sym} 120 170 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 360 0 0 {name=MM3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 390 0 0 {name=l9 sig_type=std_logic lab=VG}
C {lab_pin.sym} 80 360 0 1 {name=l10 sig_type=std_logic lab=VG}
C {lab_pin.sym} 120 330 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 360 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 520 0 0 {name=MM4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 550 0 0 {name=l13 sig_type=std_logic lab=VG}
C {lab_pin.sym} 80 520 0 1 {name=l14 sig_type=std_logic lab=VG}
C {lab_pin.sym} 120 490 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 520 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 680 0 0 {name=MM5 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 710 0 0 {name=l17 sig_type=std_logic lab=VG}
C {lab_pin.sym} 80 680 0 1 {name=l18 sig_type=std_logic lab=VG}
C {lab_pin.sym} 120 650 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 680 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 840 0 0 {name=MM6 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 870 0 0 {name=l21 sig_type=std_logic lab=VG}
C {lab_pin.sym} 80 840 0 1 {name=l22 sig_type=std_logic lab=VG}
C {lab_pin.sym} 120 810 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 840 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1000 0 0 {name=MM7 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 1030 0 0 {name=l25 sig_type=std_logic lab=VG}
C {lab_pin.sym} 80 1000 0 1 {name=l26 sig_type=std_logic lab=VG}
C {lab_pin.sym} 120 970 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1000 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1160 0 0 {name=MM8 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 1190 0 0 {name=l29 sig_type=std_logic lab=VG}
C {lab_pin.sym} 80 1160 0 1 {name=l30 sig_type=std_logic lab=VG}
C {lab_pin.sym} 120 1130 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1160 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 40 0 0 {name=MD model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 10 0 0 {name=l33 sig_type=std_logic lab=VG}
C {lab_pin.sym} 500 40 0 1 {name=l34 sig_type=std_logic lab=VOTA}
C {lab_pin.sym} 540 70 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 40 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {loop driver} 480 -20 0 0 0.25 0.25 {}
T {strong inversion, keeps the gain outside the OTA below one} 580 20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=MA1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2.1u l=25u}
C {lab_pin.sym} 540 230 0 0 {name=l37 sig_type=std_logic lab=DA}
C {lab_pin.sym} 500 200 0 1 {name=l38 sig_type=std_logic lab=VG}
C {lab_pin.sym} 540 170 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {branch pair} 480 140 0 0 0.25 0.25 {}
T {5% wide, so the resistor-only state still drives up} 580 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 360 0 0 {name=MA2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2.1u l=25u}
C {lab_pin.sym} 540 390 0 0 {name=l41 sig_type=std_logic lab=DA}
C {lab_pin.sym} 500 360 0 1 {name=l42 sig_type=std_logic lab=VG}
C {lab_pin.sym} 540 330 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 360 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 520 0 0 {name=MB1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 550 0 0 {name=l45 sig_type=std_logic lab=DB}
C {lab_pin.sym} 500 520 0 1 {name=l46 sig_type=std_logic lab=VG}
C {lab_pin.sym} 540 490 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 520 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 680 0 0 {name=MB2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 710 0 0 {name=l49 sig_type=std_logic lab=DB}
C {lab_pin.sym} 500 680 0 1 {name=l50 sig_type=std_logic lab=VG}
C {lab_pin.sym} 540 650 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 680 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 840 0 0 {name=MCA model=sg13_hv_pmos spiceprefix=X ng=2 m=1 w=8u l=1u}
C {lab_pin.sym} 540 870 0 0 {name=l53 sig_type=std_logic lab=VA}
C {lab_pin.sym} 500 840 0 1 {name=l54 sig_type=std_logic lab=VCI}
C {lab_pin.sym} 540 810 0 0 {name=l55 sig_type=std_logic lab=DA}
C {lab_pin.sym} 540 840 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {branch cascodes} 480 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1000 0 0 {name=MCB model=sg13_hv_pmos spiceprefix=X ng=2 m=1 w=8u l=1u}
C {lab_pin.sym} 540 1030 0 0 {name=l57 sig_type=std_logic lab=VB}
C {lab_pin.sym} 500 1000 0 1 {name=l58 sig_type=std_logic lab=VCI}
C {lab_pin.sym} 540 970 0 0 {name=l59 sig_type=std_logic lab=DB}
C {lab_pin.sym} 540 1000 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1160 0 0 {name=MK1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 1190 0 0 {name=l61 sig_type=std_logic lab=K1}
C {lab_pin.sym} 500 1160 0 1 {name=l62 sig_type=std_logic lab=K1}
C {lab_pin.sym} 540 1130 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1160 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {cascode bias} 480 1100 0 0 0.25 0.25 {}
T {one unit, so DA and DB sit at the master's VSD} 580 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 40 0 0 {name=MK2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 960 70 0 0 {name=l65 sig_type=std_logic lab=VCI}
C {lab_pin.sym} 920 40 0 1 {name=l66 sig_type=std_logic lab=VCI}
C {lab_pin.sym} 960 10 0 0 {name=l67 sig_type=std_logic lab=K1}
C {lab_pin.sym} 960 40 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 200 0 0 {name=MK3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=20u}
C {lab_pin.sym} 960 170 0 0 {name=l69 sig_type=std_logic lab=VCI}
C {lab_pin.sym} 920 200 0 1 {name=l70 sig_type=std_logic lab=NB}
C {lab_pin.sym} 960 230 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 200 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 940 360 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 960 330 0 0 {name=l73 sig_type=std_logic lab=VA}
C {lab_pin.sym} 920 360 0 1 {name=l74 sig_type=std_logic lab=VA}
C {lab_pin.sym} 960 390 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 360 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {node A} 900 300 0 0 0.25 0.25 {}
T {4 of 36 in the common centroid} 1000 340 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 940 520 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 960 490 0 0 {name=l77 sig_type=std_logic lab=VA}
C {lab_pin.sym} 920 520 0 1 {name=l78 sig_type=std_logic lab=VA}
C {lab_pin.sym} 960 550 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 520 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 940 680 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 960 650 0 0 {name=l81 sig_type=std_logic lab=VA}
C {lab_pin.sym} 920 680 0 1 {name=l82 sig_type=std_logic lab=VA}
C {lab_pin.sym} 960 710 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 680 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 940 840 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 960 810 0 0 {name=l85 sig_type=std_logic lab=VA}
C {lab_pin.sym} 920 840 0 1 {name=l86 sig_type=std_logic lab=VA}
C {lab_pin.sym} 960 870 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 840 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 940 1000 0 0 {name=R2A model=rppd spiceprefix=X b=0 m=1 body=VSS w=0.5u l=8400u}
C {lab_pin.sym} 940 970 0 0 {name=l89 sig_type=std_logic lab=VA}
C {lab_pin.sym} 940 1030 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 940 1160 0 0 {name=R1 model=rppd spiceprefix=X b=0 m=1 body=VSS w=0.5u l=900u}
C {lab_pin.sym} 940 1130 0 0 {name=l91 sig_type=std_logic lab=VB}
C {lab_pin.sym} 940 1190 0 0 {name=l92 sig_type=std_logic lab=QB}
T {node B} 900 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1360 40 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1380 10 0 0 {name=l93 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1340 40 0 1 {name=l94 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 70 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 40 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1360 200 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1380 170 0 0 {name=l97 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1340 200 0 1 {name=l98 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 230 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1360 360 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1380 330 0 0 {name=l101 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1340 360 0 1 {name=l102 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 390 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 360 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1360 520 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1380 490 0 0 {name=l105 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1340 520 0 1 {name=l106 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 550 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 520 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1360 680 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1380 650 0 0 {name=l109 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1340 680 0 1 {name=l110 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 710 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 680 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1360 840 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1380 810 0 0 {name=l113 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1340 840 0 1 {name=l114 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 870 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 840 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1360 1000 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1380 970 0 0 {name=l117 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1340 1000 0 1 {name=l118 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 1030 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1000 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1360 1160 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1380 1130 0 0 {name=l121 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1340 1160 0 1 {name=l122 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 1190 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1160 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1780 40 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1800 10 0 0 {name=l125 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1760 40 0 1 {name=l126 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1800 70 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 40 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1780 200 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1800 170 0 0 {name=l129 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1760 200 0 1 {name=l130 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1800 230 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 200 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1780 360 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1800 330 0 0 {name=l133 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1760 360 0 1 {name=l134 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1800 390 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 360 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1780 520 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1800 490 0 0 {name=l137 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1760 520 0 1 {name=l138 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1800 550 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 520 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1780 680 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1800 650 0 0 {name=l141 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1760 680 0 1 {name=l142 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1800 710 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 680 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1780 840 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1800 810 0 0 {name=l145 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1760 840 0 1 {name=l146 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1800 870 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 840 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1780 1000 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1800 970 0 0 {name=l149 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1760 1000 0 1 {name=l150 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1800 1030 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 1000 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1780 1160 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1800 1130 0 0 {name=l153 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1760 1160 0 1 {name=l154 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1800 1190 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 1160 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 40 0 0 {name=Q2_17 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2220 10 0 0 {name=l157 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2180 40 0 1 {name=l158 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 70 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 40 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 200 0 0 {name=Q2_18 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2220 170 0 0 {name=l161 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2180 200 0 1 {name=l162 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 230 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 200 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 360 0 0 {name=Q2_19 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2220 330 0 0 {name=l165 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2180 360 0 1 {name=l166 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 390 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 360 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 520 0 0 {name=Q2_20 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2220 490 0 0 {name=l169 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2180 520 0 1 {name=l170 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 550 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 520 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 680 0 0 {name=Q2_21 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2220 650 0 0 {name=l173 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2180 680 0 1 {name=l174 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 710 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 680 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 840 0 0 {name=Q2_22 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2220 810 0 0 {name=l177 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2180 840 0 1 {name=l178 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 870 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 840 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 1000 0 0 {name=Q2_23 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2220 970 0 0 {name=l181 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2180 1000 0 1 {name=l182 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 1030 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1000 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 1160 0 0 {name=Q2_24 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2220 1130 0 0 {name=l185 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2180 1160 0 1 {name=l186 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 1190 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1160 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2620 40 0 0 {name=Q2_25 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2640 10 0 0 {name=l189 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2600 40 0 1 {name=l190 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2640 70 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 40 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2620 200 0 0 {name=Q2_26 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2640 170 0 0 {name=l193 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2600 200 0 1 {name=l194 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2640 230 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 200 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2620 360 0 0 {name=Q2_27 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2640 330 0 0 {name=l197 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2600 360 0 1 {name=l198 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2640 390 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 360 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2620 520 0 0 {name=Q2_28 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2640 490 0 0 {name=l201 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2600 520 0 1 {name=l202 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2640 550 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 520 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2620 680 0 0 {name=Q2_29 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2640 650 0 0 {name=l205 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2600 680 0 1 {name=l206 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2640 710 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 680 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2620 840 0 0 {name=Q2_30 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2640 810 0 0 {name=l209 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2600 840 0 1 {name=l210 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2640 870 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 840 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2620 1000 0 0 {name=Q2_31 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2640 970 0 0 {name=l213 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2600 1000 0 1 {name=l214 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2640 1030 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 1000 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2620 1160 0 0 {name=Q2_32 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2640 1130 0 0 {name=l217 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2600 1160 0 1 {name=l218 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2640 1190 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 1160 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3040 40 0 0 {name=R2B model=rppd spiceprefix=X b=0 m=1 body=VSS w=0.5u l=8400u}
C {lab_pin.sym} 3040 10 0 0 {name=l221 sig_type=std_logic lab=VB}
C {lab_pin.sym} 3040 70 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 200 0 0 {name=MR model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 3060 230 0 0 {name=l223 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3020 200 0 1 {name=l224 sig_type=std_logic lab=VG}
C {lab_pin.sym} 3060 170 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 200 0 0 {name=l226 sig_type=std_logic lab=VDD}
T {NMOS bias reference} 3000 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 360 0 0 {name=MN0 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=20u}
C {lab_pin.sym} 3060 330 0 0 {name=l227 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3020 360 0 1 {name=l228 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3060 390 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 360 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 520 0 0 {name=MO1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.5u l=20u}
C {lab_pin.sym} 3060 490 0 0 {name=l231 sig_type=std_logic lab=IB_OTA1}
C {lab_pin.sym} 3020 520 0 1 {name=l232 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3060 550 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 520 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {bias outputs} 3000 460 0 0 0.25 0.25 {}
T {three quarters of a unit: half settled too slowly when hot, a whole unit cut the gain margin} 3100 500 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 680 0 0 {name=MO2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=20u}
C {lab_pin.sym} 3060 650 0 0 {name=l235 sig_type=std_logic lab=IB_OTA2}
C {lab_pin.sym} 3020 680 0 1 {name=l236 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3060 710 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 680 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 840 0 0 {name=MO3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=40u}
C {lab_pin.sym} 3060 810 0 0 {name=l239 sig_type=std_logic lab=IB_CTAT}
C {lab_pin.sym} 3020 840 0 1 {name=l240 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3060 870 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 840 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {an eighth, extractor bias} 3100 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 1000 0 0 {name=MO4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=20u}
C {lab_pin.sym} 3060 970 0 0 {name=l243 sig_type=std_logic lab=IB_CAS}
C {lab_pin.sym} 3020 1000 0 1 {name=l244 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3060 1030 0 0 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 1000 0 0 {name=l246 sig_type=std_logic lab=VSS}
T {saturated down to 0.4 V} 3100 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 1160 0 0 {name=MS1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=100u}
C {lab_pin.sym} 3060 1190 0 0 {name=l247 sig_type=std_logic lab=S1}
C {lab_pin.sym} 3020 1160 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 1130 0 0 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 1160 0 0 {name=l250 sig_type=std_logic lab=VDD}
T {start-up} 3000 1100 0 0 0.25 0.25 {}
T {six in series, 40 to 100 nA, at the 0.3 um minimum width} 3100 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 40 0 0 {name=MS1b model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=100u}
C {lab_pin.sym} 3480 70 0 0 {name=l251 sig_type=std_logic lab=S2}
C {lab_pin.sym} 3440 40 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 10 0 0 {name=l253 sig_type=std_logic lab=S1}
C {lab_pin.sym} 3480 40 0 0 {name=l254 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 200 0 0 {name=MS1c model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=100u}
C {lab_pin.sym} 3480 230 0 0 {name=l255 sig_type=std_logic lab=S3}
C {lab_pin.sym} 3440 200 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 170 0 0 {name=l257 sig_type=std_logic lab=S2}
C {lab_pin.sym} 3480 200 0 0 {name=l258 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 360 0 0 {name=MS1d model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=100u}
C {lab_pin.sym} 3480 390 0 0 {name=l259 sig_type=std_logic lab=S4}
C {lab_pin.sym} 3440 360 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 330 0 0 {name=l261 sig_type=std_logic lab=S3}
C {lab_pin.sym} 3480 360 0 0 {name=l262 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 520 0 0 {name=MS1e model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=100u}
C {lab_pin.sym} 3480 550 0 0 {name=l263 sig_type=std_logic lab=S5}
C {lab_pin.sym} 3440 520 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 490 0 0 {name=l265 sig_type=std_logic lab=S4}
C {lab_pin.sym} 3480 520 0 0 {name=l266 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 680 0 0 {name=MS1f model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=100u}
C {lab_pin.sym} 3480 710 0 0 {name=l267 sig_type=std_logic lab=SU}
C {lab_pin.sym} 3440 680 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 650 0 0 {name=l269 sig_type=std_logic lab=S5}
C {lab_pin.sym} 3480 680 0 0 {name=l270 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3460 840 0 0 {name=CS1 model=cap_cmim spiceprefix=X m=1 w=4u l=4u}
C {lab_pin.sym} 3460 810 0 0 {name=l271 sig_type=std_logic lab=S1}
C {lab_pin.sym} 3460 870 0 0 {name=l272 sig_type=std_logic lab=VDD}
T {holds each inner node of the chain to VDD while the channels invert on a cold ramp} 3520 820 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3460 1000 0 0 {name=CS2 model=cap_cmim spiceprefix=X m=1 w=4u l=4u}
C {lab_pin.sym} 3460 970 0 0 {name=l273 sig_type=std_logic lab=S2}
C {lab_pin.sym} 3460 1030 0 0 {name=l274 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3460 1160 0 0 {name=CS3 model=cap_cmim spiceprefix=X m=1 w=4u l=4u}
C {lab_pin.sym} 3460 1130 0 0 {name=l275 sig_type=std_logic lab=S3}
C {lab_pin.sym} 3460 1190 0 0 {name=l276 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3880 40 0 0 {name=CS4 model=cap_cmim spiceprefix=X m=1 w=4u l=4u}
C {lab_pin.sym} 3880 10 0 0 {name=l277 sig_type=std_logic lab=S4}
C {lab_pin.sym} 3880 70 0 0 {name=l278 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3880 200 0 0 {name=CS5 model=cap_cmim spiceprefix=X m=1 w=4u l=4u}
C {lab_pin.sym} 3880 170 0 0 {name=l279 sig_type=std_logic lab=S5}
C {lab_pin.sym} 3880 230 0 0 {name=l280 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3880 360 0 0 {name=CS model=cap_cmim spiceprefix=X m=1 w=14u l=14u}
C {lab_pin.sym} 3880 330 0 0 {name=l281 sig_type=std_logic lab=SU}
C {lab_pin.sym} 3880 390 0 0 {name=l282 sig_type=std_logic lab=VDD}
T {lifts SU on a fast ramp, before the chain does; sized for the 0.3 um chain} 3940 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 520 0 0 {name=MS2 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=80u l=1u}
C {lab_pin.sym} 3900 490 0 0 {name=l283 sig_type=std_logic lab=SU}
C {lab_pin.sym} 3860 520 0 1 {name=l284 sig_type=std_logic lab=VA}
C {lab_pin.sym} 3900 550 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3900 520 0 0 {name=l286 sig_type=std_logic lab=VSS}
T {wide, so it lets go well below the final VA when cold} 3940 500 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 680 0 0 {name=MS3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=40u}
C {lab_pin.sym} 3900 650 0 0 {name=l287 sig_type=std_logic lab=VG}
C {lab_pin.sym} 3860 680 0 1 {name=l288 sig_type=std_logic lab=SU}
C {lab_pin.sym} 3900 710 0 0 {name=l289 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3900 680 0 0 {name=l290 sig_type=std_logic lab=VSS}
T {pulls the master gate line low, weak to avoid an overshoot} 3940 660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 840 0 0 {name=MS4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=2u}
C {lab_pin.sym} 3900 810 0 0 {name=l291 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3860 840 0 1 {name=l292 sig_type=std_logic lab=SU}
C {lab_pin.sym} 3900 870 0 0 {name=l293 sig_type=std_logic lab=VOTA}
C {lab_pin.sym} 3900 840 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 1000 0 0 {name=MS5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=2u}
C {lab_pin.sym} 3900 970 0 0 {name=l295 sig_type=std_logic lab=VCI}
C {lab_pin.sym} 3860 1000 0 1 {name=l296 sig_type=std_logic lab=SU}
C {lab_pin.sym} 3900 1030 0 0 {name=l297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3900 1000 0 0 {name=l298 sig_type=std_logic lab=VSS}
T {opens the branch cascodes before NB is up} 3940 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 1160 0 0 {name=MSC1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=20u}
C {lab_pin.sym} 3900 1130 0 0 {name=l299 sig_type=std_logic lab=SU}
C {lab_pin.sym} 3860 1160 0 1 {name=l300 sig_type=std_logic lab=SU}
C {lab_pin.sym} 3900 1190 0 0 {name=l301 sig_type=std_logic lab=SC}
C {lab_pin.sym} 3900 1160 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {start-up clamp} 3840 1100 0 0 0.25 0.25 {}
T {two VGS on SU keep the VOTA floor below its final value} 3940 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 40 0 0 {name=MSC2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=20u}
C {lab_pin.sym} 4320 10 0 0 {name=l303 sig_type=std_logic lab=SC}
C {lab_pin.sym} 4280 40 0 1 {name=l304 sig_type=std_logic lab=SC}
C {lab_pin.sym} 4320 70 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4320 40 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 200 0 0 {name=MS7 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=40u}
C {lab_pin.sym} 4320 170 0 0 {name=l307 sig_type=std_logic lab=IB_OTA1}
C {lab_pin.sym} 4280 200 0 1 {name=l308 sig_type=std_logic lab=SU}
C {lab_pin.sym} 4320 230 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4320 200 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {bias boosts while starting} 4260 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 360 0 0 {name=MS8 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=40u}
C {lab_pin.sym} 4320 330 0 0 {name=l311 sig_type=std_logic lab=IB_OTA2}
C {lab_pin.sym} 4280 360 0 1 {name=l312 sig_type=std_logic lab=SU}
C {lab_pin.sym} 4320 390 0 0 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4320 360 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 520 0 0 {name=MS9 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=40u}
C {lab_pin.sym} 4320 490 0 0 {name=l315 sig_type=std_logic lab=IB_CTAT}
C {lab_pin.sym} 4280 520 0 1 {name=l316 sig_type=std_logic lab=SU}
C {lab_pin.sym} 4320 550 0 0 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4320 520 0 0 {name=l318 sig_type=std_logic lab=VSS}
T {charges the extractor node before the start-up lets go} 4360 500 0 0 0.18 0.18 {}
