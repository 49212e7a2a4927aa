v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kumosc_ctat: typed out by tools/cir2sch.py from cells/kumosc_ctat.cir} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p2 lab=VGC}
C {iopin.sym} -200 120 0 0 {name=p3 lab=VX}
C {iopin.sym} -200 160 0 0 {name=p4 lab=VR}
C {iopin.sym} -200 200 0 0 {name=p5 lab=VOTA}
C {iopin.sym} -200 240 0 0 {name=p6 lab=IB_CTAT}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 40 0 0 {name=MX1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=25u}
C {lab_pin.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=IB_CTAT}
C {lab_pin.sym} 80 40 0 1 {name=l2 sig_type=std_logic lab=IB_CTAT}
C {lab_pin.sym} 120 10 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 40 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {extractor bias copy} 60 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=MX2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=25u}
C {lab_pin.sym} 120 230 0 0 {name=l5 sig_type=std_logic lab=VX}
C {lab_pin.sym} 80 200 0 1 {name=l6 sig_type=std_logic lab=IB_CTAT}
C {lab_pin.sym} 120 170 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 360 0 0 {name=MX3 model=sg13_hv_pmos spiceprefix=X ng=2 m=1 w=200u l=0.5u}
C {lab_pin.sym} 120 390 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 360 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 330 0 0 {name=l11 sig_type=std_logic lab=VX}
C {lab_pin.sym} 120 360 0 0 {name=l12 sig_type=std_logic lab=VX}
T {threshold extractor} 60 300 0 0 0.25 0.25 {}
T {deep subthreshold, steepens the slope; two long fingers, since the extracted netlist carries every finger as a device} 160 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 520 0 0 {name=MF model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=2u}
C {lab_pin.sym} 120 490 0 0 {name=l13 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 80 520 0 1 {name=l14 sig_type=std_logic lab=VOTA}
C {lab_pin.sym} 120 550 0 0 {name=l15 sig_type=std_logic lab=VR}
C {lab_pin.sym} 120 520 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {follower} 60 460 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 680 0 0 {name=R3 model=rppd spiceprefix=X b=0 m=1 body=VSS w=1u l=2650u}
C {lab_pin.sym} 100 650 0 0 {name=l17 sig_type=std_logic lab=VR}
C {lab_pin.sym} 100 710 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 840 0 0 {name=MC1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 870 0 0 {name=l19 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 80 840 0 1 {name=l20 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 120 810 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 840 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {CTAT master} 60 780 0 0 0.25 0.25 {}
T {ten units: one more or less moves the CTAT share by about 2% of the ring current} 160 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1000 0 0 {name=MC2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 1030 0 0 {name=l23 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 80 1000 0 1 {name=l24 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 120 970 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1000 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1160 0 0 {name=MC3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 1190 0 0 {name=l27 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 80 1160 0 1 {name=l28 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 120 1130 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1160 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 40 0 0 {name=MC4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 70 0 0 {name=l31 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 500 40 0 1 {name=l32 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 540 10 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 40 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=MC5 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 230 0 0 {name=l35 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 500 200 0 1 {name=l36 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 540 170 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 200 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 360 0 0 {name=MC6 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 390 0 0 {name=l39 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 500 360 0 1 {name=l40 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 540 330 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 360 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 520 0 0 {name=MC7 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 550 0 0 {name=l43 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 500 520 0 1 {name=l44 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 540 490 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 520 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 680 0 0 {name=MC8 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 710 0 0 {name=l47 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 500 680 0 1 {name=l48 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 540 650 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 680 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 840 0 0 {name=MC9 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 870 0 0 {name=l51 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 500 840 0 1 {name=l52 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 540 810 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 840 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1000 0 0 {name=MC10 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 1030 0 0 {name=l55 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 500 1000 0 1 {name=l56 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 540 970 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1000 0 0 {name=l58 sig_type=std_logic lab=VDD}
