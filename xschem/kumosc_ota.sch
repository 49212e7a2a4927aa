v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kumosc_ota: typed out by tools/cir2sch.py from cells/kumosc_ota.cir} 0 -260 0 0 0.4 0.4 {}
T {IBIAS is a current sunk from the bias diode MPB: 75 nA in the constant loop, 50 nA in the CTAT loop.} 0 -220 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p2 lab=INP}
C {iopin.sym} -200 120 0 0 {name=p3 lab=INN}
C {iopin.sym} -200 160 0 0 {name=p4 lab=OUT}
C {iopin.sym} -200 200 0 0 {name=p5 lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 70 0 0 {name=MPB model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 100 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 80 70 0 1 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 40 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 70 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {bias diode} 60 10 0 0 0.25 0.25 {}
T {same unit as the mirror} 160 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 230 0 0 {name=MPT1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 260 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 230 0 1 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 200 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 230 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {tail source} 60 170 0 0 0.25 0.25 {}
T {two units, twice IBIAS} 160 210 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 390 0 0 {name=MPT2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 420 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 390 0 1 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 360 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 390 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 550 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=12.5u}
C {lab_pin.sym} 120 580 0 0 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 80 550 0 1 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 120 520 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 550 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {input pair} 60 490 0 0 0.25 0.25 {}
T {50 um2 for offset. The bulk on VDD lifts TAIL by about 0.5 V, which keeps the pair saturated with 0.125 V at its inputs} 160 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 710 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=12.5u}
C {lab_pin.sym} 120 740 0 0 {name=l17 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 710 0 1 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 120 680 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 710 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 870 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 840 0 0 {name=l21 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 870 0 1 {name=l22 sig_type=std_logic lab=Y}
C {lab_pin.sym} 120 900 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 870 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {mirror load} 60 810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1030 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 120 1000 0 0 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 80 1030 0 1 {name=l26 sig_type=std_logic lab=Y}
C {lab_pin.sym} 120 1060 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1030 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1190 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=4u l=25u}
C {lab_pin.sym} 120 1160 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 1190 0 1 {name=l30 sig_type=std_logic lab=X}
C {lab_pin.sym} 120 1220 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1190 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {second stage} 60 1130 0 0 0.25 0.25 {}
T {twice the load density, no systematic offset} 160 1170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 70 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 100 0 0 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 70 0 1 {name=l34 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 40 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 70 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 230 0 0 {name=MP4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_pin.sym} 540 260 0 0 {name=l37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 230 0 1 {name=l38 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 200 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 230 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 520 390 0 0 {name=RZ model=rppd spiceprefix=X b=0 m=1 body=VSS w=0.5u l=3200u}
C {lab_pin.sym} 520 360 0 0 {name=l41 sig_type=std_logic lab=X}
C {lab_pin.sym} 520 420 0 0 {name=l42 sig_type=std_logic lab=Z}
T {Miller compensation} 480 330 0 0 0.25 0.25 {}
T {above 1/gm2, puts the zero in the left half plane} 580 370 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 550 0 0 {name=CC model=cap_cmim spiceprefix=X m=1 w=31u l=31u}
C {lab_pin.sym} 520 520 0 0 {name=l43 sig_type=std_logic lab=Z}
C {lab_pin.sym} 520 580 0 0 {name=l44 sig_type=std_logic lab=OUT}
T {about 1.4 pF} 580 530 0 0 0.18 0.18 {}
