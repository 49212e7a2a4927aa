v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -360 200 -360 {}
N 200 -360 420 -360 {}
N 420 -360 620 -360 {}
N 620 -360 1160 -360 {}
N 1160 -360 1360 -360 {}
N 200 -360 200 -290 {}
N 420 -360 420 -290 {}
N 620 -360 620 -290 {}
N 1160 -360 1160 -290 {}
N 1360 -360 1360 -290 {}
N 0 220 400 220 {}
N 400 220 640 220 {}
N 640 220 1160 220 {}
N 400 150 400 220 {}
N 640 150 640 220 {}
N 1160 150 1160 220 {}
N 200 -290 200 -260 {}
N 420 -290 420 -260 {}
N 620 -290 620 -260 {}
N 1160 -290 1160 -260 {}
N 1360 -290 1360 -260 {}
N 400 120 400 150 {}
N 640 120 640 150 {}
N 1160 120 1160 150 {}
N 0 -170 140 -170 {}
N 140 -170 200 -170 {}
N 200 -170 360 -170 {}
N 360 -170 680 -170 {}
N 680 -170 1100 -170 {}
N 1100 -170 1420 -170 {}
N 140 -260 160 -260 {}
N 140 -260 140 -170 {}
N 360 -260 380 -260 {}
N 360 -260 360 -170 {}
N 660 -260 680 -260 {}
N 680 -260 680 -170 {}
N 1100 -260 1120 -260 {}
N 1100 -260 1100 -170 {}
N 1400 -260 1420 -260 {}
N 1420 -260 1420 -170 {}
N 200 -230 200 -170 {}
N 420 -230 420 -210 {}
N 420 -210 520 -210 {}
N 520 -210 620 -210 {}
N 620 -230 620 -210 {}
N 520 -210 520 -90 {}
N 400 -90 400 -70 {}
N 400 -90 520 -90 {}
N 520 -90 640 -90 {}
N 640 -90 640 -70 {}
N 0 -40 360 -40 {}
N 680 -40 720 -40 {}
N 400 -40 640 -40 {}
N 400 -10 400 40 {}
N 400 40 400 90 {}
N 400 40 480 40 {}
N 480 40 480 120 {}
N 440 120 480 120 {}
N 480 120 600 120 {}
N 640 -10 640 40 {}
N 640 40 640 90 {}
N 640 40 860 40 {}
N 860 40 1100 40 {}
N 1100 40 1100 120 {}
N 1100 120 1120 120 {}
N 860 -50 860 -20 {}
N 860 -110 1160 -110 {}
N 1160 -230 1160 -210 {}
N 1160 -210 1360 -210 {}
N 1360 -230 1360 -210 {}
N 1160 -210 1160 -110 {}
N 1160 -110 1160 20 {}
N 1160 20 1160 90 {}
N 1160 20 1440 20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -260 0 0 {name=MPB model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -260 0 0 {name=MPT1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -260 0 1 {name=MPT2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -40 0 1 {name=MP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=12.5u}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -40 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=12.5u}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 120 0 1 {name=MN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 120 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 120 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=4u l=25u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -260 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -260 0 1 {name=MP4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {sg13g2_pr/rppd.sym} 860 10 2 1 {name=RZ model=rppd spiceprefix=X b=0 m=1 body=VSS w=0.5u l=3200u text_size_3=0}
T {above 1/gm2, puts the zero} 990 -10 0 0 0.25 0.25 {}
T {in the left half plane} 990 10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 860 -80 2 1 {name=CC model=cap_cmim spiceprefix=X m=1 w=31u l=31u text_size_5=0}
T {about 1.4 pF} 990 -90 0 0 0.25 0.25 {}
C {lab_wire.sym} 580 -90 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 540 -40 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 450 40 0 0 {name=l3 sig_type=std_logic lab=Y}
C {lab_wire.sym} 710 40 0 0 {name=l4 sig_type=std_logic lab=X}
C {lab_wire.sym} 860 -35 3 0 {name=l5 sig_type=std_logic lab=Z}
C {iopin.sym} 0 -360 0 1 {name=p0 lab=VDD}
C {iopin.sym} 0 220 0 1 {name=p1 lab=VSS}
C {iopin.sym} 0 -40 0 1 {name=p2 lab=INN}
C {iopin.sym} 720 -40 0 0 {name=p3 lab=INP}
C {iopin.sym} 0 -170 0 1 {name=p4 lab=IBIAS}
C {iopin.sym} 1440 20 0 0 {name=p5 lab=OUT}
T {kumosc_ota: two-stage Miller OTA with a PMOS input pair} -60 -500 0 0 0.5 0.5 {}
T {The current at IBIAS is sunk from the bias diode MPB, 75 nA in the constant loop and 50 nA in the CTAT loop.} -60 -450 0 0 0.3 0.3 {}
T {bias diode} 30 -345 0 0 0.3 0.3 {}
T {same unit as the mirror} 30 -320 0 0 0.25 0.25 {}
T {tail source} 440 -345 0 0 0.3 0.3 {}
T {two units, twice IBIAS} 440 -320 0 0 0.25 0.25 {}
T {second stage} 1180 -345 0 0 0.3 0.3 {}
T {input pair} 20 -150 0 0 0.3 0.3 {}
T {50 um2 each, for offset. The bulk on VDD} 20 -125 0 0 0.25 0.25 {}
T {lifts TAIL by about 0.5 V, which keeps the} 20 -105 0 0 0.25 0.25 {}
T {pair saturated with 0.125 V at its inputs.} 20 -85 0 0 0.25 0.25 {}
T {mirror load} 230 100 0 0 0.3 0.3 {}
T {Miller compensation} 930 -150 0 0 0.3 0.3 {}
T {twice the load density,} 1260 110 0 0 0.25 0.25 {}
T {no systematic offset} 1260 130 0 0 0.25 0.25 {}
