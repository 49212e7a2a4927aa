v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kumosc_mirror: typed out by tools/cir2sch.py from cells/kumosc_mirror.cir} 0 -260 0 0 0.4 0.4 {}
T {Unit device is sg13_hv_pmos 2u/25u, the same as the VG and VGC masters, so every output copies one master unit.} 0 -220 0 0 0.25 0.25 {}
T {Low range: 5 constant and 4 CTAT units. RANGE adds three more groups of each, so the high range carries four times both.} 0 -190 0 0 0.25 0.25 {}
T {The CTAT master has ten units, so a CTAT unit carries a tenth of the CTAT current.} 0 -160 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p2 lab=VG}
C {iopin.sym} -200 120 0 0 {name=p3 lab=VGC}
C {iopin.sym} -200 160 0 0 {name=p4 lab=IB_CAS}
C {iopin.sym} -200 200 0 0 {name=p5 lab=RANGE}
C {iopin.sym} -200 240 0 0 {name=p6 lab=RANGE_S}
C {iopin.sym} -200 280 0 0 {name=p7 lab=VRING}
C {iopin.sym} -200 320 0 0 {name=p8 lab=ILIM}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 130 0 0 {name=MB1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 160 0 0 {name=l1 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 80 130 0 1 {name=l2 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 120 100 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 130 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {cascode bias stack} 60 70 0 0 0.25 0.25 {}
T {unit diode, so every output unit sits at the VSD of a master unit} 160 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 290 0 0 {name=MB2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 120 320 0 0 {name=l5 sig_type=std_logic lab=IB_CAS}
C {lab_pin.sym} 80 290 0 1 {name=l6 sig_type=std_logic lab=IB_CAS}
C {lab_pin.sym} 120 260 0 0 {name=l7 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 120 290 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {one cascode unit at one unit current, the cascodes' own density} 160 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 450 0 0 {name=MKL1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 480 0 0 {name=l9 sig_type=std_logic lab=DL}
C {lab_pin.sym} 80 450 0 1 {name=l10 sig_type=std_logic lab=VG}
C {lab_pin.sym} 120 420 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 450 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {low range units} 60 390 0 0 0.25 0.25 {}
T {50 um2 each for matching} 160 430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 610 0 0 {name=MKL2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 640 0 0 {name=l13 sig_type=std_logic lab=DL}
C {lab_pin.sym} 80 610 0 1 {name=l14 sig_type=std_logic lab=VG}
C {lab_pin.sym} 120 580 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 610 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 770 0 0 {name=MKL3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 800 0 0 {name=l17 sig_type=std_logic lab=DL}
C {lab_pin.sym} 80 770 0 1 {name=l18 sig_type=std_logic lab=VG}
C {lab_pin.sym} 120 740 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 770 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 930 0 0 {name=MKL4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 960 0 0 {name=l21 sig_type=std_logic lab=DL}
C {lab_pin.sym} 80 930 0 1 {name=l22 sig_type=std_logic lab=VG}
C {lab_pin.sym} 120 900 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 930 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1090 0 0 {name=MKL5 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 1120 0 0 {name=l25 sig_type=std_logic lab=DL}
C {lab_pin.sym} 80 1090 0 1 {name=l26 sig_type=std_logic lab=VG}
C {lab_pin.sym} 120 1060 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1090 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1250 0 0 {name=MTL1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 1280 0 0 {name=l29 sig_type=std_logic lab=DL}
C {lab_pin.sym} 80 1250 0 1 {name=l30 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 120 1220 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1250 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {4 units of a tenth of the CTAT current each; one master unit more or less moves the share by about 2%} 160 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 130 0 0 {name=MTL2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 160 0 0 {name=l33 sig_type=std_logic lab=DL}
C {lab_pin.sym} 500 130 0 1 {name=l34 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 540 100 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 130 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 290 0 0 {name=MTL3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 320 0 0 {name=l37 sig_type=std_logic lab=DL}
C {lab_pin.sym} 500 290 0 1 {name=l38 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 540 260 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 290 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 450 0 0 {name=MTL4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 480 0 0 {name=l41 sig_type=std_logic lab=DL}
C {lab_pin.sym} 500 450 0 1 {name=l42 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 540 420 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 450 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 610 0 0 {name=MKH1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 640 0 0 {name=l45 sig_type=std_logic lab=DH}
C {lab_pin.sym} 500 610 0 1 {name=l46 sig_type=std_logic lab=VG}
C {lab_pin.sym} 540 580 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 610 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {high range units} 480 550 0 0 0.25 0.25 {}
T {three more groups of five} 580 590 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 770 0 0 {name=MKH2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 800 0 0 {name=l49 sig_type=std_logic lab=DH}
C {lab_pin.sym} 500 770 0 1 {name=l50 sig_type=std_logic lab=VG}
C {lab_pin.sym} 540 740 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 770 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 930 0 0 {name=MKH3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 960 0 0 {name=l53 sig_type=std_logic lab=DH}
C {lab_pin.sym} 500 930 0 1 {name=l54 sig_type=std_logic lab=VG}
C {lab_pin.sym} 540 900 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 930 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1090 0 0 {name=MKH4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 1120 0 0 {name=l57 sig_type=std_logic lab=DH}
C {lab_pin.sym} 500 1090 0 1 {name=l58 sig_type=std_logic lab=VG}
C {lab_pin.sym} 540 1060 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1090 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1250 0 0 {name=MKH5 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 1280 0 0 {name=l61 sig_type=std_logic lab=DH}
C {lab_pin.sym} 500 1250 0 1 {name=l62 sig_type=std_logic lab=VG}
C {lab_pin.sym} 540 1220 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1250 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 130 0 0 {name=MKH6 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 960 160 0 0 {name=l65 sig_type=std_logic lab=DH}
C {lab_pin.sym} 920 130 0 1 {name=l66 sig_type=std_logic lab=VG}
C {lab_pin.sym} 960 100 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 130 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 290 0 0 {name=MKH7 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 960 320 0 0 {name=l69 sig_type=std_logic lab=DH}
C {lab_pin.sym} 920 290 0 1 {name=l70 sig_type=std_logic lab=VG}
C {lab_pin.sym} 960 260 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 290 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 450 0 0 {name=MKH8 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 960 480 0 0 {name=l73 sig_type=std_logic lab=DH}
C {lab_pin.sym} 920 450 0 1 {name=l74 sig_type=std_logic lab=VG}
C {lab_pin.sym} 960 420 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 450 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 610 0 0 {name=MKH9 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 960 640 0 0 {name=l77 sig_type=std_logic lab=DH}
C {lab_pin.sym} 920 610 0 1 {name=l78 sig_type=std_logic lab=VG}
C {lab_pin.sym} 960 580 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 610 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 770 0 0 {name=MKH10 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 960 800 0 0 {name=l81 sig_type=std_logic lab=DH}
C {lab_pin.sym} 920 770 0 1 {name=l82 sig_type=std_logic lab=VG}
C {lab_pin.sym} 960 740 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 770 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 930 0 0 {name=MKH11 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 960 960 0 0 {name=l85 sig_type=std_logic lab=DH}
C {lab_pin.sym} 920 930 0 1 {name=l86 sig_type=std_logic lab=VG}
C {lab_pin.sym} 960 900 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 930 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1090 0 0 {name=MKH12 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 960 1120 0 0 {name=l89 sig_type=std_logic lab=DH}
C {lab_pin.sym} 920 1090 0 1 {name=l90 sig_type=std_logic lab=VG}
C {lab_pin.sym} 960 1060 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 1090 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1250 0 0 {name=MKH13 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 960 1280 0 0 {name=l93 sig_type=std_logic lab=DH}
C {lab_pin.sym} 920 1250 0 1 {name=l94 sig_type=std_logic lab=VG}
C {lab_pin.sym} 960 1220 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 1250 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 130 0 0 {name=MKH14 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 1380 160 0 0 {name=l97 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1340 130 0 1 {name=l98 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1380 100 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 130 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 290 0 0 {name=MKH15 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 1380 320 0 0 {name=l101 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1340 290 0 1 {name=l102 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1380 260 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 290 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 450 0 0 {name=MTH1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 1380 480 0 0 {name=l105 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1340 450 0 1 {name=l106 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 1380 420 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 450 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {three more groups of four} 1420 430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 610 0 0 {name=MTH2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 1380 640 0 0 {name=l109 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1340 610 0 1 {name=l110 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 1380 580 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 610 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 770 0 0 {name=MTH3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 1380 800 0 0 {name=l113 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1340 770 0 1 {name=l114 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 1380 740 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 770 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 930 0 0 {name=MTH4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 1380 960 0 0 {name=l117 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1340 930 0 1 {name=l118 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 1380 900 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 930 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1090 0 0 {name=MTH5 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 1380 1120 0 0 {name=l121 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1340 1090 0 1 {name=l122 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 1380 1060 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 1090 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1250 0 0 {name=MTH6 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 1380 1280 0 0 {name=l125 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1340 1250 0 1 {name=l126 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 1380 1220 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 1250 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 130 0 0 {name=MTH7 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 1800 160 0 0 {name=l129 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1760 130 0 1 {name=l130 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 1800 100 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 130 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 290 0 0 {name=MTH8 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 1800 320 0 0 {name=l133 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1760 290 0 1 {name=l134 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 1800 260 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 290 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 450 0 0 {name=MTH9 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 1800 480 0 0 {name=l137 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1760 450 0 1 {name=l138 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 1800 420 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 450 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 610 0 0 {name=MTH10 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 1800 640 0 0 {name=l141 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1760 610 0 1 {name=l142 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 1800 580 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 610 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 770 0 0 {name=MTH11 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 1800 800 0 0 {name=l145 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1760 770 0 1 {name=l146 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 1800 740 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 770 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 930 0 0 {name=MTH12 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 1800 960 0 0 {name=l149 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1760 930 0 1 {name=l150 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 1800 900 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 930 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1090 0 0 {name=MIL1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 1800 1120 0 0 {name=l153 sig_type=std_logic lab=DIL}
C {lab_pin.sym} 1760 1090 0 1 {name=l154 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1800 1060 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1090 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {restorer limit units} 1740 1030 0 0 0.25 0.25 {}
T {ILIM is one constant unit per group} 1840 1070 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1250 0 0 {name=MIH1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 1800 1280 0 0 {name=l157 sig_type=std_logic lab=DIH}
C {lab_pin.sym} 1760 1250 0 1 {name=l158 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1800 1220 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1250 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 130 0 0 {name=MIH2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 2220 160 0 0 {name=l161 sig_type=std_logic lab=DIH}
C {lab_pin.sym} 2180 130 0 1 {name=l162 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2220 100 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 130 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 290 0 0 {name=MIH3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 2220 320 0 0 {name=l165 sig_type=std_logic lab=DIH}
C {lab_pin.sym} 2180 290 0 1 {name=l166 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2220 260 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 290 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 450 0 0 {name=MCL model=sg13_hv_pmos spiceprefix=X ng=3 m=1 w=36u l=1u}
C {lab_pin.sym} 2220 480 0 0 {name=l169 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 2180 450 0 1 {name=l170 sig_type=std_logic lab=IB_CAS}
C {lab_pin.sym} 2220 420 0 0 {name=l171 sig_type=std_logic lab=DL}
C {lab_pin.sym} 2220 450 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {output cascodes} 2160 390 0 0 0.25 0.25 {}
T {4 um of cascode per output unit, in 12 um fingers so the extracted netlist stays small} 2260 430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 610 0 0 {name=MCH model=sg13_hv_pmos spiceprefix=X ng=9 m=1 w=108u l=1u}
C {lab_pin.sym} 2220 640 0 0 {name=l173 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 2180 610 0 1 {name=l174 sig_type=std_logic lab=CGR}
C {lab_pin.sym} 2220 580 0 0 {name=l175 sig_type=std_logic lab=DH}
C {lab_pin.sym} 2220 610 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {gate switched by RANGE_S} 2260 590 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 770 0 0 {name=MCIL model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 2220 800 0 0 {name=l177 sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 2180 770 0 1 {name=l178 sig_type=std_logic lab=IB_CAS}
C {lab_pin.sym} 2220 740 0 0 {name=l179 sig_type=std_logic lab=DIL}
C {lab_pin.sym} 2220 770 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 930 0 0 {name=MCIH model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=12u l=1u}
C {lab_pin.sym} 2220 960 0 0 {name=l181 sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 2180 930 0 1 {name=l182 sig_type=std_logic lab=CGR}
C {lab_pin.sym} 2220 900 0 0 {name=l183 sig_type=std_logic lab=DIH}
C {lab_pin.sym} 2220 930 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1090 0 0 {name=MSN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=10u}
C {lab_pin.sym} 2220 1060 0 0 {name=l185 sig_type=std_logic lab=CGR}
C {lab_pin.sym} 2180 1090 0 1 {name=l186 sig_type=std_logic lab=RANGE_S}
C {lab_pin.sym} 2220 1120 0 0 {name=l187 sig_type=std_logic lab=IB_CAS}
C {lab_pin.sym} 2220 1090 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {range switches on cascode gates} 2160 1030 0 0 0.25 0.25 {}
T {long, so the crossover current during the ramp stays small} 2260 1070 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1250 0 0 {name=MSP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=10u}
C {lab_pin.sym} 2220 1280 0 0 {name=l189 sig_type=std_logic lab=CGR}
C {lab_pin.sym} 2180 1250 0 1 {name=l190 sig_type=std_logic lab=RANGE_S}
C {lab_pin.sym} 2220 1220 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 1250 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {parks the range cascodes off} 2260 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2620 130 0 0 {name=CCG model=cap_cmim spiceprefix=X m=1 w=26u l=26u}
C {lab_pin.sym} 2620 100 0 0 {name=l193 sig_type=std_logic lab=CGR}
C {lab_pin.sym} 2620 160 0 0 {name=l194 sig_type=std_logic lab=VDD}
T {1.0 pF opens the range cascodes over several us, so the unit gate charge moves VG slowly} 2680 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 290 0 0 {name=MRP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
C {lab_pin.sym} 2640 320 0 0 {name=l195 sig_type=std_logic lab=RANGE_B}
C {lab_pin.sym} 2600 290 0 1 {name=l196 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 2640 260 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 290 0 0 {name=l198 sig_type=std_logic lab=VDD}
T {slow range driver} 2580 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 450 0 0 {name=MRN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
C {lab_pin.sym} 2640 420 0 0 {name=l199 sig_type=std_logic lab=RANGE_B}
C {lab_pin.sym} 2600 450 0 1 {name=l200 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 2640 480 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 450 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 610 0 0 {name=MDP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 2640 640 0 0 {name=l203 sig_type=std_logic lab=DDP}
C {lab_pin.sym} 2600 610 0 1 {name=l204 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2640 580 0 0 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 610 0 0 {name=l206 sig_type=std_logic lab=VDD}
T {one unit charges RANGE_S} 2680 590 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 770 0 0 {name=MDP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
C {lab_pin.sym} 2640 800 0 0 {name=l207 sig_type=std_logic lab=RANGE_S}
C {lab_pin.sym} 2600 770 0 1 {name=l208 sig_type=std_logic lab=RANGE_B}
C {lab_pin.sym} 2640 740 0 0 {name=l209 sig_type=std_logic lab=DDP}
C {lab_pin.sym} 2640 770 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 930 0 0 {name=MDN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
C {lab_pin.sym} 2640 900 0 0 {name=l211 sig_type=std_logic lab=RANGE_S}
C {lab_pin.sym} 2600 930 0 1 {name=l212 sig_type=std_logic lab=RANGE_B}
C {lab_pin.sym} 2640 960 0 0 {name=l213 sig_type=std_logic lab=DDN}
C {lab_pin.sym} 2640 930 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 1090 0 0 {name=MDN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=20u}
C {lab_pin.sym} 2640 1060 0 0 {name=l215 sig_type=std_logic lab=DDN}
C {lab_pin.sym} 2600 1090 0 1 {name=l216 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2640 1120 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 1090 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {one unit discharges RANGE_S} 2680 1070 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 1250 0 0 {name=MDB model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 2640 1280 0 0 {name=l219 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2600 1250 0 1 {name=l220 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2640 1220 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 1250 0 0 {name=l222 sig_type=std_logic lab=VDD}
T {unit into the NMOS diode} 2680 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 130 0 0 {name=MDD model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=20u}
C {lab_pin.sym} 3060 100 0 0 {name=l223 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 3020 130 0 1 {name=l224 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 3060 160 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 130 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3040 290 0 0 {name=CRS model=cap_cmim spiceprefix=X m=1 w=15u l=15u}
C {lab_pin.sym} 3040 260 0 0 {name=l227 sig_type=std_logic lab=RANGE_S}
C {lab_pin.sym} 3040 320 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {0.34 pF sets a ramp near 10 us with one unit} 3100 270 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3040 450 0 0 {name=CDEC model=cap_cmim spiceprefix=X m=1 w=36u l=36u}
C {lab_pin.sym} 3040 420 0 0 {name=l229 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 3040 480 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {ring supply decoupling} 3000 390 0 0 0.25 0.25 {}
T {about 2 pF against ring current spikes} 3100 430 0 0 0.18 0.18 {}
