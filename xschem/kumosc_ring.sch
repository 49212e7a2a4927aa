v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kumosc_ring: typed out by tools/cir2sch.py from cells/kumosc_ring.cir} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VRING}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p2 lab=RANGE_S}
C {iopin.sym} -200 120 0 0 {name=p3 lab=TAP}
C {iopin.sym} -200 160 0 0 {name=p4 lab=TAPB}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 40 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=8u l=0.45u}
C {lab_pin.sym} 120 10 0 0 {name=l1 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 80 40 0 1 {name=l2 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 120 70 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 40 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {stage 1} 60 -20 0 0 0.25 0.25 {}
T {sets VRING near 0.59 V at 0.9 uA} 160 20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=24u l=0.45u}
C {lab_pin.sym} 120 230 0 0 {name=l5 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 80 200 0 1 {name=l6 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 120 170 0 0 {name=l7 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 120 200 0 0 {name=l8 sig_type=std_logic lab=VRING}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 360 0 0 {name=MNR1 model=sg13_hv_nmos spiceprefix=X ng=3 m=1 w=24u l=0.45u}
C {lab_pin.sym} 120 330 0 0 {name=l9 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 80 360 0 1 {name=l10 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 120 390 0 0 {name=l11 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 120 360 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {three times the main fingers} 160 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 520 0 0 {name=MPR1 model=sg13_hv_pmos spiceprefix=X ng=3 m=1 w=72u l=0.45u}
C {lab_pin.sym} 120 550 0 0 {name=l13 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 80 520 0 1 {name=l14 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 120 490 0 0 {name=l15 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 120 520 0 0 {name=l16 sig_type=std_logic lab=VRING}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 680 0 0 {name=MSN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u}
C {lab_pin.sym} 120 650 0 0 {name=l17 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 80 680 0 1 {name=l18 sig_type=std_logic lab=RANGE_S}
C {lab_pin.sym} 120 710 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 680 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 840 0 0 {name=MSP1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u}
C {lab_pin.sym} 120 810 0 0 {name=l21 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 80 840 0 1 {name=l22 sig_type=std_logic lab=RANGE_S}
C {lab_pin.sym} 120 870 0 0 {name=l23 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 120 840 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=CN1 model=cap_cmim spiceprefix=X m=1 w=7u l=7u}
C {lab_pin.sym} 100 970 0 0 {name=l25 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 100 1030 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {sets 1.00 MHz on the extracted ring (the kit's pre-layout estimates make the schematic slower)} 160 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1160 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=8u l=0.45u}
C {lab_pin.sym} 120 1130 0 0 {name=l27 sig_type=std_logic lab=n3}
C {lab_pin.sym} 80 1160 0 1 {name=l28 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 120 1190 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1160 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {stage 2} 60 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 40 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=24u l=0.45u}
C {lab_pin.sym} 540 70 0 0 {name=l31 sig_type=std_logic lab=n3}
C {lab_pin.sym} 500 40 0 1 {name=l32 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 540 10 0 0 {name=l33 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 540 40 0 0 {name=l34 sig_type=std_logic lab=VRING}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MNR2 model=sg13_hv_nmos spiceprefix=X ng=3 m=1 w=24u l=0.45u}
C {lab_pin.sym} 540 170 0 0 {name=l35 sig_type=std_logic lab=n3}
C {lab_pin.sym} 500 200 0 1 {name=l36 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 540 230 0 0 {name=l37 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 540 200 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 360 0 0 {name=MPR2 model=sg13_hv_pmos spiceprefix=X ng=3 m=1 w=72u l=0.45u}
C {lab_pin.sym} 540 390 0 0 {name=l39 sig_type=std_logic lab=n3}
C {lab_pin.sym} 500 360 0 1 {name=l40 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 540 330 0 0 {name=l41 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 540 360 0 0 {name=l42 sig_type=std_logic lab=VRING}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 520 0 0 {name=MSN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u}
C {lab_pin.sym} 540 490 0 0 {name=l43 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 500 520 0 1 {name=l44 sig_type=std_logic lab=RANGE_S}
C {lab_pin.sym} 540 550 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 520 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 680 0 0 {name=MSP2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u}
C {lab_pin.sym} 540 650 0 0 {name=l47 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 500 680 0 1 {name=l48 sig_type=std_logic lab=RANGE_S}
C {lab_pin.sym} 540 710 0 0 {name=l49 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 540 680 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 840 0 0 {name=CN2 model=cap_cmim spiceprefix=X m=1 w=7u l=7u}
C {lab_pin.sym} 520 810 0 0 {name=l51 sig_type=std_logic lab=n3}
C {lab_pin.sym} 520 870 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1000 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=8u l=0.45u}
C {lab_pin.sym} 540 970 0 0 {name=l53 sig_type=std_logic lab=n4}
C {lab_pin.sym} 500 1000 0 1 {name=l54 sig_type=std_logic lab=n3}
C {lab_pin.sym} 540 1030 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1000 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {stage 3} 480 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1160 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=24u l=0.45u}
C {lab_pin.sym} 540 1190 0 0 {name=l57 sig_type=std_logic lab=n4}
C {lab_pin.sym} 500 1160 0 1 {name=l58 sig_type=std_logic lab=n3}
C {lab_pin.sym} 540 1130 0 0 {name=l59 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 540 1160 0 0 {name=l60 sig_type=std_logic lab=VRING}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 40 0 0 {name=MNR3 model=sg13_hv_nmos spiceprefix=X ng=3 m=1 w=24u l=0.45u}
C {lab_pin.sym} 960 10 0 0 {name=l61 sig_type=std_logic lab=n4}
C {lab_pin.sym} 920 40 0 1 {name=l62 sig_type=std_logic lab=n3}
C {lab_pin.sym} 960 70 0 0 {name=l63 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 960 40 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 200 0 0 {name=MPR3 model=sg13_hv_pmos spiceprefix=X ng=3 m=1 w=72u l=0.45u}
C {lab_pin.sym} 960 230 0 0 {name=l65 sig_type=std_logic lab=n4}
C {lab_pin.sym} 920 200 0 1 {name=l66 sig_type=std_logic lab=n3}
C {lab_pin.sym} 960 170 0 0 {name=l67 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 960 200 0 0 {name=l68 sig_type=std_logic lab=VRING}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 360 0 0 {name=MSN3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u}
C {lab_pin.sym} 960 330 0 0 {name=l69 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 920 360 0 1 {name=l70 sig_type=std_logic lab=RANGE_S}
C {lab_pin.sym} 960 390 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 360 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 520 0 0 {name=MSP3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u}
C {lab_pin.sym} 960 490 0 0 {name=l73 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 920 520 0 1 {name=l74 sig_type=std_logic lab=RANGE_S}
C {lab_pin.sym} 960 550 0 0 {name=l75 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 960 520 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 940 680 0 0 {name=CN3 model=cap_cmim spiceprefix=X m=1 w=7u l=7u}
C {lab_pin.sym} 940 650 0 0 {name=l77 sig_type=std_logic lab=n4}
C {lab_pin.sym} 940 710 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 840 0 0 {name=MN4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=8u l=0.45u}
C {lab_pin.sym} 960 810 0 0 {name=l79 sig_type=std_logic lab=n5}
C {lab_pin.sym} 920 840 0 1 {name=l80 sig_type=std_logic lab=n4}
C {lab_pin.sym} 960 870 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 840 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {stage 4} 900 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1000 0 0 {name=MP4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=24u l=0.45u}
C {lab_pin.sym} 960 1030 0 0 {name=l83 sig_type=std_logic lab=n5}
C {lab_pin.sym} 920 1000 0 1 {name=l84 sig_type=std_logic lab=n4}
C {lab_pin.sym} 960 970 0 0 {name=l85 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 960 1000 0 0 {name=l86 sig_type=std_logic lab=VRING}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1160 0 0 {name=MNR4 model=sg13_hv_nmos spiceprefix=X ng=3 m=1 w=24u l=0.45u}
C {lab_pin.sym} 960 1130 0 0 {name=l87 sig_type=std_logic lab=n5}
C {lab_pin.sym} 920 1160 0 1 {name=l88 sig_type=std_logic lab=n4}
C {lab_pin.sym} 960 1190 0 0 {name=l89 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 960 1160 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 40 0 0 {name=MPR4 model=sg13_hv_pmos spiceprefix=X ng=3 m=1 w=72u l=0.45u}
C {lab_pin.sym} 1380 70 0 0 {name=l91 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1340 40 0 1 {name=l92 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1380 10 0 0 {name=l93 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 1380 40 0 0 {name=l94 sig_type=std_logic lab=VRING}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 200 0 0 {name=MSN4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u}
C {lab_pin.sym} 1380 170 0 0 {name=l95 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 1340 200 0 1 {name=l96 sig_type=std_logic lab=RANGE_S}
C {lab_pin.sym} 1380 230 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 360 0 0 {name=MSP4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u}
C {lab_pin.sym} 1380 330 0 0 {name=l99 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1340 360 0 1 {name=l100 sig_type=std_logic lab=RANGE_S}
C {lab_pin.sym} 1380 390 0 0 {name=l101 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 1380 360 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1360 520 0 0 {name=CN4 model=cap_cmim spiceprefix=X m=1 w=7u l=7u}
C {lab_pin.sym} 1360 490 0 0 {name=l103 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1360 550 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 680 0 0 {name=MN5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=8u l=0.45u}
C {lab_pin.sym} 1380 650 0 0 {name=l105 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1340 680 0 1 {name=l106 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1380 710 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 680 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {stage 5} 1320 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 840 0 0 {name=MP5 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=24u l=0.45u}
C {lab_pin.sym} 1380 870 0 0 {name=l109 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1340 840 0 1 {name=l110 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1380 810 0 0 {name=l111 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1380 840 0 0 {name=l112 sig_type=std_logic lab=VRING}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1000 0 0 {name=MNR5 model=sg13_hv_nmos spiceprefix=X ng=3 m=1 w=24u l=0.45u}
C {lab_pin.sym} 1380 970 0 0 {name=l113 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1340 1000 0 1 {name=l114 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1380 1030 0 0 {name=l115 sig_type=std_logic lab=sn5}
C {lab_pin.sym} 1380 1000 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1160 0 0 {name=MPR5 model=sg13_hv_pmos spiceprefix=X ng=3 m=1 w=72u l=0.45u}
C {lab_pin.sym} 1380 1190 0 0 {name=l117 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1340 1160 0 1 {name=l118 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1380 1130 0 0 {name=l119 sig_type=std_logic lab=sp5}
C {lab_pin.sym} 1380 1160 0 0 {name=l120 sig_type=std_logic lab=VRING}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 40 0 0 {name=MSN5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u}
C {lab_pin.sym} 1800 10 0 0 {name=l121 sig_type=std_logic lab=sn5}
C {lab_pin.sym} 1760 40 0 1 {name=l122 sig_type=std_logic lab=RANGE_S}
C {lab_pin.sym} 1800 70 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 40 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 200 0 0 {name=MSP5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u}
C {lab_pin.sym} 1800 170 0 0 {name=l125 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1760 200 0 1 {name=l126 sig_type=std_logic lab=RANGE_S}
C {lab_pin.sym} 1800 230 0 0 {name=l127 sig_type=std_logic lab=sp5}
C {lab_pin.sym} 1800 200 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1780 360 0 0 {name=CN5 model=cap_cmim spiceprefix=X m=1 w=7u l=7u}
C {lab_pin.sym} 1780 330 0 0 {name=l129 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1780 390 0 0 {name=l130 sig_type=std_logic lab=VSS}
