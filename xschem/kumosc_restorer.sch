v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kumosc_restorer: typed out by tools/cir2sch.py from cells/kumosc_restorer.cir} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p2 lab=TAP}
C {iopin.sym} -200 120 0 0 {name=p3 lab=TAPB}
C {iopin.sym} -200 160 0 0 {name=p4 lab=ILIM}
C {iopin.sym} -200 200 0 0 {name=p5 lab=CLK}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 40 0 0 {name=MD model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=4u}
C {lab_pin.sym} 120 10 0 0 {name=l1 sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 80 40 0 1 {name=l2 sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 120 70 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 40 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {limit bias} 60 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=MC model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=4u}
C {lab_pin.sym} 120 170 0 0 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 200 0 1 {name=l6 sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 120 230 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {half of ILIM} 160 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 360 0 0 {name=MPD model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=4u}
C {lab_pin.sym} 120 390 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 360 0 1 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 120 330 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 360 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 100 520 0 0 {name=CD model=cap_cmim spiceprefix=X m=1 w=10u l=10u}
C {lab_pin.sym} 100 490 0 0 {name=l13 sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 100 550 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {soaks up cascode kick from A and B} 160 500 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 680 0 0 {name=MLA model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=4u}
C {lab_pin.sym} 120 710 0 0 {name=l15 sig_type=std_logic lab=ya}
C {lab_pin.sym} 80 680 0 1 {name=l16 sig_type=std_logic lab=pb}
C {lab_pin.sym} 120 650 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 680 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {limited load} 60 620 0 0 0.25 0.25 {}
T {half of ILIM, so the weak tap drive at 85 C and 3.6 V still pulls A and B down} 160 660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 840 0 0 {name=MLB model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=4u}
C {lab_pin.sym} 120 870 0 0 {name=l19 sig_type=std_logic lab=yb}
C {lab_pin.sym} 80 840 0 1 {name=l20 sig_type=std_logic lab=pb}
C {lab_pin.sym} 120 810 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 840 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1000 0 0 {name=MXA model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 120 1030 0 0 {name=l23 sig_type=std_logic lab=A}
C {lab_pin.sym} 80 1000 0 1 {name=l24 sig_type=std_logic lab=B}
C {lab_pin.sym} 120 970 0 0 {name=l25 sig_type=std_logic lab=ya}
C {lab_pin.sym} 120 1000 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1160 0 0 {name=MXB model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 120 1190 0 0 {name=l27 sig_type=std_logic lab=B}
C {lab_pin.sym} 80 1160 0 1 {name=l28 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 1130 0 0 {name=l29 sig_type=std_logic lab=yb}
C {lab_pin.sym} 120 1160 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 40 0 0 {name=MTA model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=4u}
C {lab_pin.sym} 540 70 0 0 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 40 0 1 {name=l32 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 10 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 40 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {input pair} 480 -20 0 0 0.25 0.25 {}
T {two halves of ILIM, one on each side of the layout} 580 20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=MTB model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=4u}
C {lab_pin.sym} 540 230 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 200 0 1 {name=l36 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 170 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 200 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 360 0 0 {name=MPA model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.45u}
C {lab_pin.sym} 540 390 0 0 {name=l39 sig_type=std_logic lab=da}
C {lab_pin.sym} 500 360 0 1 {name=l40 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 540 330 0 0 {name=l41 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 540 360 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {compares two ring nodes, so both CLK edges come from one crossing} 580 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 520 0 0 {name=MPB model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.45u}
C {lab_pin.sym} 540 550 0 0 {name=l43 sig_type=std_logic lab=db}
C {lab_pin.sym} 500 520 0 1 {name=l44 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 540 490 0 0 {name=l45 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 540 520 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 680 0 0 {name=MDA model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=1u}
C {lab_pin.sym} 540 650 0 0 {name=l47 sig_type=std_logic lab=da}
C {lab_pin.sym} 500 680 0 1 {name=l48 sig_type=std_logic lab=da}
C {lab_pin.sym} 540 710 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 680 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 840 0 0 {name=MDB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=1u}
C {lab_pin.sym} 540 810 0 0 {name=l51 sig_type=std_logic lab=db}
C {lab_pin.sym} 500 840 0 1 {name=l52 sig_type=std_logic lab=db}
C {lab_pin.sym} 540 870 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 840 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1000 0 0 {name=MKA model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=4u}
C {lab_pin.sym} 540 970 0 0 {name=l55 sig_type=std_logic lab=da}
C {lab_pin.sym} 500 1000 0 1 {name=l56 sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 540 1030 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1000 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {sinks 0.15 ILIM, so the losing side's diode is pulled off and not left to leak down} 580 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1160 0 0 {name=MKB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=4u}
C {lab_pin.sym} 540 1130 0 0 {name=l59 sig_type=std_logic lab=db}
C {lab_pin.sym} 500 1160 0 1 {name=l60 sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 540 1190 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1160 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 40 0 0 {name=MIA model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u}
C {lab_pin.sym} 960 10 0 0 {name=l63 sig_type=std_logic lab=xa}
C {lab_pin.sym} 920 40 0 1 {name=l64 sig_type=std_logic lab=da}
C {lab_pin.sym} 960 70 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 40 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {pull-down pair} 900 -20 0 0 0.25 0.25 {}
T {thirty times the winning side's current, several times ILIM} 1000 20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 200 0 0 {name=MIB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u}
C {lab_pin.sym} 960 170 0 0 {name=l67 sig_type=std_logic lab=xb}
C {lab_pin.sym} 920 200 0 1 {name=l68 sig_type=std_logic lab=db}
C {lab_pin.sym} 960 230 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 200 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 360 0 0 {name=MCA model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u}
C {lab_pin.sym} 960 330 0 0 {name=l71 sig_type=std_logic lab=A}
C {lab_pin.sym} 920 360 0 1 {name=l72 sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 960 390 0 0 {name=l73 sig_type=std_logic lab=xa}
C {lab_pin.sym} 960 360 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {keeps the VDD swing of A off the pull-down and its gate da} 1000 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 520 0 0 {name=MCB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u}
C {lab_pin.sym} 960 490 0 0 {name=l75 sig_type=std_logic lab=B}
C {lab_pin.sym} 920 520 0 1 {name=l76 sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 960 550 0 0 {name=l77 sig_type=std_logic lab=xb}
C {lab_pin.sym} 960 520 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 680 0 0 {name=MAN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=8u}
C {lab_pin.sym} 960 650 0 0 {name=l79 sig_type=std_logic lab=ab}
C {lab_pin.sym} 920 680 0 1 {name=l80 sig_type=std_logic lab=A}
C {lab_pin.sym} 960 710 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 680 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {node sensors} 900 620 0 0 0.25 0.25 {}
T {weak, so the switching point sits high and the lift runs until A is nearly at VDD} 1000 660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 840 0 0 {name=MAP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 960 870 0 0 {name=l83 sig_type=std_logic lab=ab}
C {lab_pin.sym} 920 840 0 1 {name=l84 sig_type=std_logic lab=A}
C {lab_pin.sym} 960 810 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 840 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {strong, so ab rises within ns as A falls} 1000 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1000 0 0 {name=MASN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 960 970 0 0 {name=l87 sig_type=std_logic lab=as}
C {lab_pin.sym} 920 1000 0 1 {name=l88 sig_type=std_logic lab=ab}
C {lab_pin.sym} 960 1030 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1000 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {low threshold, so the keeper is called while ab is still rising} 1000 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1160 0 0 {name=MASP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=1u}
C {lab_pin.sym} 960 1190 0 0 {name=l91 sig_type=std_logic lab=as}
C {lab_pin.sym} 920 1160 0 1 {name=l92 sig_type=std_logic lab=ab}
C {lab_pin.sym} 960 1130 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 1160 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 40 0 0 {name=MBN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=8u}
C {lab_pin.sym} 1380 10 0 0 {name=l95 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1340 40 0 1 {name=l96 sig_type=std_logic lab=B}
C {lab_pin.sym} 1380 70 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 40 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {as MAN} 1420 20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 200 0 0 {name=MBP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 1380 230 0 0 {name=l99 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1340 200 0 1 {name=l100 sig_type=std_logic lab=B}
C {lab_pin.sym} 1380 170 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 200 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {as MAP} 1420 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 360 0 0 {name=MBSN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 1380 330 0 0 {name=l103 sig_type=std_logic lab=bs}
C {lab_pin.sym} 1340 360 0 1 {name=l104 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1380 390 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 360 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {as MASN} 1420 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 520 0 0 {name=MBSP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=1u}
C {lab_pin.sym} 1380 550 0 0 {name=l107 sig_type=std_logic lab=bs}
C {lab_pin.sym} 1340 520 0 1 {name=l108 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1380 490 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 520 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 680 0 0 {name=MKDAN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 1380 650 0 0 {name=l111 sig_type=std_logic lab=kda}
C {lab_pin.sym} 1340 680 0 1 {name=l112 sig_type=std_logic lab=as}
C {lab_pin.sym} 1380 710 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 680 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {fall keepers} 1320 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 840 0 0 {name=MKDAP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.6u l=0.45u}
C {lab_pin.sym} 1380 870 0 0 {name=l115 sig_type=std_logic lab=kda}
C {lab_pin.sym} 1340 840 0 1 {name=l116 sig_type=std_logic lab=as}
C {lab_pin.sym} 1380 810 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 840 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1000 0 0 {name=MFA model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=1u}
C {lab_pin.sym} 1380 970 0 0 {name=l119 sig_type=std_logic lab=A}
C {lab_pin.sym} 1340 1000 0 1 {name=l120 sig_type=std_logic lab=kda}
C {lab_pin.sym} 1380 1030 0 0 {name=l121 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1380 1000 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {finishes the fall of A; gated by a full-swing buffer, since a keeper on ab itself stopped ngspice} 1420 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1160 0 0 {name=MFA2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 1380 1130 0 0 {name=l123 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1340 1160 0 1 {name=l124 sig_type=std_logic lab=ka}
C {lab_pin.sym} 1380 1190 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1160 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {lets go as soon as the lift on A starts} 1420 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 40 0 0 {name=MKDBN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 1800 10 0 0 {name=l127 sig_type=std_logic lab=kdb}
C {lab_pin.sym} 1760 40 0 1 {name=l128 sig_type=std_logic lab=bs}
C {lab_pin.sym} 1800 70 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 40 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 200 0 0 {name=MKDBP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.6u l=0.45u}
C {lab_pin.sym} 1800 230 0 0 {name=l131 sig_type=std_logic lab=kdb}
C {lab_pin.sym} 1760 200 0 1 {name=l132 sig_type=std_logic lab=bs}
C {lab_pin.sym} 1800 170 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 200 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 360 0 0 {name=MFB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=1u}
C {lab_pin.sym} 1800 330 0 0 {name=l135 sig_type=std_logic lab=B}
C {lab_pin.sym} 1760 360 0 1 {name=l136 sig_type=std_logic lab=kdb}
C {lab_pin.sym} 1800 390 0 0 {name=l137 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1800 360 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {as MFA} 1840 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 520 0 0 {name=MFB2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 1800 490 0 0 {name=l139 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1760 520 0 1 {name=l140 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1800 550 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 520 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 680 0 0 {name=MKBN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 1800 650 0 0 {name=l143 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1760 680 0 1 {name=l144 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1800 710 0 0 {name=l145 sig_type=std_logic lab=kbm}
C {lab_pin.sym} 1800 680 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {lift B after A falls} 1740 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 840 0 0 {name=MKBN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 1800 810 0 0 {name=l147 sig_type=std_logic lab=kbm}
C {lab_pin.sym} 1760 840 0 1 {name=l148 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1800 870 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 840 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1000 0 0 {name=MKBP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 1800 1030 0 0 {name=l151 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1760 1000 0 1 {name=l152 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1800 970 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1000 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1160 0 0 {name=MKBP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 1800 1190 0 0 {name=l155 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1760 1160 0 1 {name=l156 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1800 1130 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1160 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 40 0 0 {name=MLIFTB model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 2220 70 0 0 {name=l159 sig_type=std_logic lab=B}
C {lab_pin.sym} 2180 40 0 1 {name=l160 sig_type=std_logic lab=kb}
C {lab_pin.sym} 2220 10 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 40 0 0 {name=l162 sig_type=std_logic lab=VDD}
T {overrides ILIM so B rises in a few ns} 2260 20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MKAN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 2220 170 0 0 {name=l163 sig_type=std_logic lab=ka}
C {lab_pin.sym} 2180 200 0 1 {name=l164 sig_type=std_logic lab=bb}
C {lab_pin.sym} 2220 230 0 0 {name=l165 sig_type=std_logic lab=kam}
C {lab_pin.sym} 2220 200 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {lift A after B falls} 2160 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 360 0 0 {name=MKAN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 2220 330 0 0 {name=l167 sig_type=std_logic lab=kam}
C {lab_pin.sym} 2180 360 0 1 {name=l168 sig_type=std_logic lab=q}
C {lab_pin.sym} 2220 390 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 360 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 520 0 0 {name=MKAP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 2220 550 0 0 {name=l171 sig_type=std_logic lab=ka}
C {lab_pin.sym} 2180 520 0 1 {name=l172 sig_type=std_logic lab=bb}
C {lab_pin.sym} 2220 490 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 520 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 680 0 0 {name=MKAP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 2220 710 0 0 {name=l175 sig_type=std_logic lab=ka}
C {lab_pin.sym} 2180 680 0 1 {name=l176 sig_type=std_logic lab=q}
C {lab_pin.sym} 2220 650 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 680 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 840 0 0 {name=MLIFTA model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 2220 870 0 0 {name=l179 sig_type=std_logic lab=A}
C {lab_pin.sym} 2180 840 0 1 {name=l180 sig_type=std_logic lab=ka}
C {lab_pin.sym} 2220 810 0 0 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 840 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1000 0 0 {name=MSN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.5u l=0.45u}
C {lab_pin.sym} 2220 970 0 0 {name=l183 sig_type=std_logic lab=setn}
C {lab_pin.sym} 2180 1000 0 1 {name=l184 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2220 1030 0 0 {name=l185 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2220 1000 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {set on A falling} 2160 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1160 0 0 {name=MSN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.5u l=0.45u}
C {lab_pin.sym} 2220 1130 0 0 {name=l187 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2180 1160 0 1 {name=l188 sig_type=std_logic lab=bs}
C {lab_pin.sym} 2220 1190 0 0 {name=l189 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2220 1160 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 40 0 0 {name=MSN3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.5u l=0.45u}
C {lab_pin.sym} 2640 10 0 0 {name=l191 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2600 40 0 1 {name=l192 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2640 70 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 40 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 200 0 0 {name=MSP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 2640 230 0 0 {name=l195 sig_type=std_logic lab=setn}
C {lab_pin.sym} 2600 200 0 1 {name=l196 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2640 170 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 200 0 0 {name=l198 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 360 0 0 {name=MSP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 2640 390 0 0 {name=l199 sig_type=std_logic lab=setn}
C {lab_pin.sym} 2600 360 0 1 {name=l200 sig_type=std_logic lab=bs}
C {lab_pin.sym} 2640 330 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 360 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 520 0 0 {name=MSP3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 2640 550 0 0 {name=l203 sig_type=std_logic lab=setn}
C {lab_pin.sym} 2600 520 0 1 {name=l204 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2640 490 0 0 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 520 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 680 0 0 {name=MRN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.5u l=0.45u}
C {lab_pin.sym} 2640 650 0 0 {name=l207 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 2600 680 0 1 {name=l208 sig_type=std_logic lab=bb}
C {lab_pin.sym} 2640 710 0 0 {name=l209 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2640 680 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {reset on B falling} 2580 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 840 0 0 {name=MRN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.5u l=0.45u}
C {lab_pin.sym} 2640 810 0 0 {name=l211 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2600 840 0 1 {name=l212 sig_type=std_logic lab=as}
C {lab_pin.sym} 2640 870 0 0 {name=l213 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2640 840 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 1000 0 0 {name=MRN3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.5u l=0.45u}
C {lab_pin.sym} 2640 970 0 0 {name=l215 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2600 1000 0 1 {name=l216 sig_type=std_logic lab=q}
C {lab_pin.sym} 2640 1030 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 1000 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 1160 0 0 {name=MRP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 2640 1190 0 0 {name=l219 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 2600 1160 0 1 {name=l220 sig_type=std_logic lab=bb}
C {lab_pin.sym} 2640 1130 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 1160 0 0 {name=l222 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 40 0 0 {name=MRP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 3060 70 0 0 {name=l223 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 3020 40 0 1 {name=l224 sig_type=std_logic lab=as}
C {lab_pin.sym} 3060 10 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 40 0 0 {name=l226 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 200 0 0 {name=MRP3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 3060 230 0 0 {name=l227 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 3020 200 0 1 {name=l228 sig_type=std_logic lab=q}
C {lab_pin.sym} 3060 170 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 200 0 0 {name=l230 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 360 0 0 {name=MQN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 3060 330 0 0 {name=l231 sig_type=std_logic lab=q}
C {lab_pin.sym} 3020 360 0 1 {name=l232 sig_type=std_logic lab=setn}
C {lab_pin.sym} 3060 390 0 0 {name=l233 sig_type=std_logic lab=qm}
C {lab_pin.sym} 3060 360 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {latch} 3000 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 520 0 0 {name=MQN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 3060 490 0 0 {name=l235 sig_type=std_logic lab=qm}
C {lab_pin.sym} 3020 520 0 1 {name=l236 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3060 550 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 520 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 680 0 0 {name=MQP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 3060 710 0 0 {name=l239 sig_type=std_logic lab=q}
C {lab_pin.sym} 3020 680 0 1 {name=l240 sig_type=std_logic lab=setn}
C {lab_pin.sym} 3060 650 0 0 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 680 0 0 {name=l242 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 840 0 0 {name=MQP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 3060 870 0 0 {name=l243 sig_type=std_logic lab=q}
C {lab_pin.sym} 3020 840 0 1 {name=l244 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3060 810 0 0 {name=l245 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 840 0 0 {name=l246 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 1000 0 0 {name=MQBN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 3060 970 0 0 {name=l247 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3020 1000 0 1 {name=l248 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 3060 1030 0 0 {name=l249 sig_type=std_logic lab=qbm}
C {lab_pin.sym} 3060 1000 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 1160 0 0 {name=MQBN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 3060 1130 0 0 {name=l251 sig_type=std_logic lab=qbm}
C {lab_pin.sym} 3020 1160 0 1 {name=l252 sig_type=std_logic lab=q}
C {lab_pin.sym} 3060 1190 0 0 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 1160 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 40 0 0 {name=MQBP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 3480 70 0 0 {name=l255 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3440 40 0 1 {name=l256 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 3480 10 0 0 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 40 0 0 {name=l258 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 200 0 0 {name=MQBP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 3480 230 0 0 {name=l259 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3440 200 0 1 {name=l260 sig_type=std_logic lab=q}
C {lab_pin.sym} 3480 170 0 0 {name=l261 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 200 0 0 {name=l262 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 360 0 0 {name=MPRN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=1u}
C {lab_pin.sym} 3480 330 0 0 {name=l263 sig_type=std_logic lab=qd}
C {lab_pin.sym} 3440 360 0 1 {name=l264 sig_type=std_logic lab=q}
C {lab_pin.sym} 3480 390 0 0 {name=l265 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 360 0 0 {name=l266 sig_type=std_logic lab=VSS}
T {pre-driver} 3420 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 520 0 0 {name=MPRP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=1u}
C {lab_pin.sym} 3480 550 0 0 {name=l267 sig_type=std_logic lab=qd}
C {lab_pin.sym} 3440 520 0 1 {name=l268 sig_type=std_logic lab=q}
C {lab_pin.sym} 3480 490 0 0 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 520 0 0 {name=l270 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 680 0 0 {name=MON model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 3480 650 0 0 {name=l271 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3440 680 0 1 {name=l272 sig_type=std_logic lab=qd}
C {lab_pin.sym} 3480 710 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 680 0 0 {name=l274 sig_type=std_logic lab=VSS}
T {output} 3420 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 840 0 0 {name=MOP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.45u}
C {lab_pin.sym} 3480 870 0 0 {name=l275 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3440 840 0 1 {name=l276 sig_type=std_logic lab=qd}
C {lab_pin.sym} 3480 810 0 0 {name=l277 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 840 0 0 {name=l278 sig_type=std_logic lab=VDD}
