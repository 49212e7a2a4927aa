v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -320 180 -320 {}
N 180 -320 400 -320 {}
N 400 -320 840 -320 {}
N 180 -320 180 -270 {}
N 180 -270 180 -240 {}
N 400 -320 400 -270 {}
N 400 -270 400 -240 {}
N 840 -320 840 -270 {}
N 840 -270 840 -240 {}
N 0 260 340 260 {}
N 340 260 400 260 {}
N 400 260 840 260 {}
N 840 260 980 260 {}
N 220 -240 290 -240 {}
N 290 -240 360 -240 {}
N 180 -210 180 -170 {}
N 180 -170 290 -170 {}
N 290 -240 290 -170 {}
N 0 -170 180 -170 {}
N 400 -210 400 -60 {}
N 400 -60 400 30 {}
N 400 30 400 60 {}
N 400 90 400 260 {}
N 340 60 360 60 {}
N 340 60 340 260 {}
N 400 -60 520 -60 {}
N 780 -240 800 -240 {}
N 780 -240 780 -170 {}
N 780 -170 840 -170 {}
N 840 -210 840 -170 {}
N 840 -170 840 -110 {}
N 840 -110 840 10 {}
N 840 -110 1020 -110 {}
N 700 40 800 40 {}
N 840 70 840 100 {}
N 840 100 840 130 {}
N 700 100 840 100 {}
N 840 190 840 260 {}
N 840 40 980 40 {}
N 980 40 980 260 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -240 0 1 {name=MX1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=25u}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -240 0 0 {name=MX2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=25u}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 60 0 0 {name=MX3 model=sg13_hv_pmos spiceprefix=X ng=2 m=1 w=200u l=0.5u}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 40 0 0 {name=MF model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=2u}
C {sg13g2_pr/rppd.sym} 840 160 0 0 {name=R3 model=rppd spiceprefix=X b=0 m=1 body=VSS w=1u l=2650u text_size_3=0}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -240 0 0 {name=MC[1:10] model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {iopin.sym} 0 -320 0 1 {name=p0 lab=VDD}
C {iopin.sym} 0 260 0 1 {name=p1 lab=VSS}
C {iopin.sym} 0 -170 0 1 {name=p2 lab=IB_CTAT}
C {iopin.sym} 520 -60 0 0 {name=p3 lab=VX}
C {iopin.sym} 700 40 0 1 {name=p4 lab=VOTA}
C {iopin.sym} 700 100 0 1 {name=p5 lab=VR}
C {iopin.sym} 1020 -110 0 0 {name=p6 lab=VGC}
T {kumosc_ctat: threshold extractor, follower and CTAT master} -60 -430 0 0 0.5 0.5 {}
T {The OTA closes the loop: VX to its INP, VR to its INN, VOTA from its OUT.} -60 -390 0 0 0.3 0.3 {}
T {extractor bias copy} 210 -305 0 0 0.3 0.3 {}
T {threshold extractor} 420 115 0 0 0.3 0.3 {}
T {deep subthreshold, steepens the slope} 420 140 0 0 0.25 0.25 {}
T {two long fingers, since the extracted} 420 160 0 0 0.25 0.25 {}
T {netlist carries every finger as a device} 420 180 0 0 0.25 0.25 {}
T {follower} 860 -60 0 0 0.3 0.3 {}
T {CTAT master} 500 -305 0 0 0.3 0.3 {}
T {ten units, one more or less} 500 -280 0 0 0.25 0.25 {}
T {moves the CTAT share by about} 500 -260 0 0 0.25 0.25 {}
T {2% of the ring current} 500 -240 0 0 0.25 0.25 {}
