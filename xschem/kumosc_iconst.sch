v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kumosc_iconst} 2300 1000 0 0 0.6 0.6 {}
T {The branch current is dVBE/R1 plus VBE/R2, and the
two shares cancel in temperature. The OTA outside
drives MD until VA equals VB.} 2300 1060 0 0 0.25 0.25 {}
T {A body drawn without a wire is on VDD in a PMOS
and on VSS in an NMOS.} 2300 1150 0 0 0.25 0.25 {}
T {constant master} 90 -130 0 0 0.3 0.3 {}
T {eight units, for the pole at VG} 190 82 0 0 0.18 0.18 {}
T {loop driver} 90 450 0 0 0.3 0.3 {}
T {strong inversion, keeps the gain
outside the OTA below one} 190 505 0 0 0.18 0.18 {}
T {branch pair} 380 -130 0 0 0.3 0.3 {}
T {5% wider than MB,
which keeps the
resistor-only state
driving up} 410 80 0 0 0.18 0.18 {}
T {branch
cascodes} 380 185 0 0 0.3 0.3 {}
T {node A} 400 340 0 0 0.3 0.3 {}
T {4 of 36 in the
common centroid} 400 580 0 0 0.18 0.18 {}
T {node B} 860 340 0 0 0.3 0.3 {}
T {cascode bias} 1350 -130 0 0 0.3 0.3 {}
T {one unit, which puts DA and DB
at the master's VSD} 1420 80 0 0 0.18 0.18 {}
T {NMOS bias reference} 1590 -130 0 0 0.3 0.3 {}
T {bias outputs} 1860 200 0 0 0.3 0.3 {}
T {three quarters of a unit. Half
a unit settled too slowly when
hot and a whole one cut the
gain margin} 1910 440 0 0 0.18 0.18 {}
T {an eighth of a unit,
biases the extractor} 2270 435 0 0 0.18 0.18 {}
T {saturated down
to 0.4 V} 2450 495 0 0 0.18 0.18 {}
T {start-up} 60 810 0 0 0.3 0.3 {}
T {CS1 4u x 4u} 380 955 0 0 0.18 0.18 {}
T {CS2 4u x 4u} 380 1045 0 0 0.18 0.18 {}
T {CS3 4u x 4u} 380 1135 0 0 0.18 0.18 {}
T {CS4 4u x 4u} 380 1225 0 0 0.18 0.18 {}
T {CS5 4u x 4u} 380 1315 0 0 0.18 0.18 {}
T {six in series at the
0.3 um minimum width,
40 to 100 nA} -110 1150 0 0 0.18 0.18 {}
T {hold each inner node of the
chain to VDD while the channels
invert on a cold ramp} 490 960 0 0 0.18 0.18 {}
T {CS 14u x 14u} 380 1410 0 0 0.18 0.18 {}
T {lifts SU on a fast ramp before the chain
does, sized for the 0.3 um chain} 490 1395 0 0 0.18 0.18 {}
T {wide, lets go well
below the final VA
when cold} 530 1470 0 0 0.18 0.18 {}
T {start-up clamp} 690 1410 0 0 0.3 0.3 {}
T {two VGS on SU keep the
VOTA floor below its
final value} 850 1510 0 0 0.18 0.18 {}
T {bias boosts while starting} 1680 1410 0 0 0.3 0.3 {}
T {pulls the master gate
line low, weak to avoid
an overshoot} 1130 1515 0 0 0.18 0.18 {}
T {opens the branch
cascodes before NB is up} 1530 1515 0 0 0.18 0.18 {}
T {charges the extractor
node before the
start-up lets go} 2130 1515 0 0 0.18 0.18 {}
N 170 -80 170 0 {}
N 130 0 130 70 {}
N 170 30 170 70 {}
N 170 600 170 700 {}
N 170 70 170 570 {}
N -220 600 130 600 {}
N 440 -80 440 0 {}
N 660 -80 660 0 {}
N 440 30 440 50 {}
N 440 50 550 50 {}
N 550 50 660 50 {}
N 660 30 660 50 {}
N 400 0 400 70 {}
N 700 0 700 70 {}
N 900 -80 900 0 {}
N 1120 -80 1120 0 {}
N 900 30 900 50 {}
N 900 50 1010 50 {}
N 1010 50 1120 50 {}
N 1120 30 1120 50 {}
N 860 0 860 70 {}
N 1160 0 1160 70 {}
N 550 50 550 170 {}
N 510 130 510 200 {}
N 1010 50 1010 170 {}
N 970 130 970 200 {}
N 550 600 550 700 {}
N 700 630 700 700 {}
N 550 230 550 300 {}
N 550 300 700 300 {}
N 700 300 760 300 {}
N 700 300 700 570 {}
N 510 545 510 600 {}
N 510 545 550 545 {}
N 550 300 550 545 {}
N 550 545 550 570 {}
N 1010 600 1010 700 {}
N 1160 630 1160 700 {}
N 1010 230 1010 300 {}
N 1010 300 1160 300 {}
N 1160 300 1220 300 {}
N 1160 300 1160 570 {}
N 970 545 970 600 {}
N 970 545 1010 545 {}
N 1010 300 1010 370 {}
N 1010 430 1010 545 {}
N 1010 545 1010 570 {}
N 1410 -80 1410 0 {}
N 1370 0 1370 45 {}
N 1370 45 1410 45 {}
N 1410 30 1410 45 {}
N 1410 45 1410 170 {}
N 1370 130 1370 245 {}
N 1370 245 1410 245 {}
N 1410 230 1410 245 {}
N 1410 600 1410 700 {}
N 1410 245 1410 570 {}
N 1670 -80 1670 0 {}
N 1630 0 1630 70 {}
N 1670 600 1670 700 {}
N 1670 30 1670 545 {}
N 1670 545 1670 570 {}
N 1610 600 1630 600 {}
N 1610 545 1610 600 {}
N 1450 600 1470 600 {}
N 1470 545 1470 600 {}
N 1900 600 1900 700 {}
N 1860 545 1860 600 {}
N 1900 300 1900 570 {}
N 1900 300 2600 300 {}
N 2080 600 2080 700 {}
N 2040 545 2040 600 {}
N 2080 360 2080 570 {}
N 2080 360 2600 360 {}
N 2260 600 2260 700 {}
N 2220 545 2220 600 {}
N 2260 420 2260 570 {}
N 2260 420 2600 420 {}
N 2440 600 2440 700 {}
N 2400 545 2400 600 {}
N 2440 480 2440 570 {}
N 2440 480 2600 480 {}
N -220 70 130 70 {}
N 130 70 170 70 {}
N 170 70 400 70 {}
N 400 70 700 70 {}
N 700 70 860 70 {}
N 860 70 1160 70 {}
N 1160 70 1630 70 {}
N 510 130 970 130 {}
N 970 130 1370 130 {}
N 1470 545 1610 545 {}
N 1610 545 1670 545 {}
N 1670 545 1860 545 {}
N 1860 545 2040 545 {}
N 2040 545 2220 545 {}
N 2220 545 2400 545 {}
N -220 -80 170 -80 {}
N 170 -80 440 -80 {}
N 440 -80 660 -80 {}
N 660 -80 900 -80 {}
N 900 -80 1120 -80 {}
N 1120 -80 1410 -80 {}
N 1410 -80 1670 -80 {}
N -220 700 170 700 {}
N 170 700 550 700 {}
N 550 700 700 700 {}
N 700 700 1010 700 {}
N 1010 700 1160 700 {}
N 1160 700 1410 700 {}
N 1410 700 1670 700 {}
N 1670 700 1900 700 {}
N 1900 700 2080 700 {}
N 2080 700 2260 700 {}
N 2260 700 2440 700 {}
N 100 950 130 950 {}
N 170 870 170 950 {}
N 100 1040 130 1040 {}
N 170 980 170 995 {}
N 170 995 170 1010 {}
N 170 995 330 995 {}
N 330 935 370 935 {}
N 100 1130 130 1130 {}
N 170 1070 170 1085 {}
N 170 1085 170 1100 {}
N 170 1085 330 1085 {}
N 330 1025 370 1025 {}
N 100 1220 130 1220 {}
N 170 1160 170 1175 {}
N 170 1175 170 1190 {}
N 170 1175 330 1175 {}
N 330 1115 370 1115 {}
N 100 1310 130 1310 {}
N 170 1250 170 1265 {}
N 170 1265 170 1280 {}
N 170 1265 330 1265 {}
N 330 1205 370 1205 {}
N 100 1400 130 1400 {}
N 170 1340 170 1355 {}
N 170 1355 170 1370 {}
N 170 1355 330 1355 {}
N 330 1295 370 1295 {}
N 100 950 100 1040 {}
N 100 1040 100 1130 {}
N 100 1130 100 1220 {}
N 100 1220 100 1310 {}
N 100 1310 100 1400 {}
N 100 1400 100 1710 {}
N 170 1430 170 1450 {}
N 330 1390 370 1390 {}
N 370 870 370 935 {}
N 370 935 370 1025 {}
N 370 1025 370 1115 {}
N 370 1115 370 1205 {}
N 370 1205 370 1295 {}
N 370 1295 370 1390 {}
N 60 870 170 870 {}
N 170 870 370 870 {}
N 520 1610 520 1710 {}
N 520 1450 520 1580 {}
N 460 1610 480 1610 {}
N 740 1450 740 1490 {}
N 680 1520 700 1520 {}
N 680 1450 680 1520 {}
N 740 1610 740 1710 {}
N 740 1550 740 1565 {}
N 740 1565 740 1580 {}
N 680 1610 700 1610 {}
N 680 1565 680 1610 {}
N 680 1565 740 1565 {}
N 1080 1450 1080 1610 {}
N 1120 1490 1120 1580 {}
N 1120 1610 1120 1710 {}
N 1280 1450 1280 1610 {}
N 1320 1490 1320 1580 {}
N 1320 1640 1320 1670 {}
N 1480 1450 1480 1610 {}
N 1520 1490 1520 1580 {}
N 1520 1610 1520 1710 {}
N 1680 1450 1680 1610 {}
N 1720 1490 1720 1580 {}
N 1720 1610 1720 1710 {}
N 1880 1450 1880 1610 {}
N 1920 1490 1920 1580 {}
N 1920 1610 1920 1710 {}
N 2080 1450 2080 1610 {}
N 2120 1490 2120 1580 {}
N 2120 1610 2120 1710 {}
N 170 1450 520 1450 {}
N 520 1450 680 1450 {}
N 680 1450 740 1450 {}
N 740 1450 1080 1450 {}
N 1080 1450 1280 1450 {}
N 1280 1450 1480 1450 {}
N 1480 1450 1680 1450 {}
N 1680 1450 1880 1450 {}
N 1880 1450 2080 1450 {}
N 60 1710 100 1710 {}
N 100 1710 520 1710 {}
N 520 1710 740 1710 {}
N 740 1710 1120 1710 {}
N 1120 1710 1520 1710 {}
N 1520 1710 1720 1710 {}
N 1720 1710 1920 1710 {}
N 1920 1710 2120 1710 {}
C {iopin.sym} -220 -80 0 1 {name=p1 lab=VDD}
C {iopin.sym} -220 700 0 1 {name=p2 lab=VSS}
C {iopin.sym} -220 70 0 1 {name=p3 lab=VG}
C {iopin.sym} 760 300 0 0 {name=p4 lab=VA}
C {iopin.sym} 1220 300 0 0 {name=p5 lab=VB}
C {iopin.sym} -220 600 0 1 {name=p6 lab=VOTA}
C {iopin.sym} 2600 300 0 0 {name=p7 lab=IB_OTA1}
C {iopin.sym} 2600 360 0 0 {name=p8 lab=IB_OTA2}
C {iopin.sym} 2600 420 0 0 {name=p9 lab=IB_CTAT}
C {iopin.sym} 2600 480 0 0 {name=p10 lab=IB_CAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 0 0 0 {name=MM[8:1] model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 600 0 0 {name=MD model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MA1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2.1u l=25u}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 0 0 1 {name=MA2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2.1u l=25u}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 0 0 0 {name=MB1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 1 {name=MB2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {lab_wire.sym} 510 50 0 0 {name=l3 sig_type=std_logic lab=DA}
C {lab_wire.sym} 970 50 0 0 {name=l4 sig_type=std_logic lab=DB}
C {sg13g2_pr/sg13_hv_pmos.sym} 530 200 0 0 {name=MCA model=sg13_hv_pmos spiceprefix=X ng=2 m=1 w=8u l=1u}
C {lab_pin.sym} 550 200 0 1 {name=l5 sig_type=std_logic lab=VDD hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 990 200 0 0 {name=MCB model=sg13_hv_pmos spiceprefix=X ng=2 m=1 w=8u l=1u}
C {lab_pin.sym} 1010 200 0 1 {name=l6 sig_type=std_logic lab=VDD hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 530 600 0 0 {name=Q1[4:1] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/rppd.sym} 700 600 0 0 {name=R2A model=rppd spiceprefix=X b=0 m=1 body=VSS w=0.5u l=8400u value=4.32M}
C {sg13g2_pr/npn13G2.sym} 990 600 0 0 {name=Q2[32:1] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/rppd.sym} 1160 600 0 0 {name=R2B model=rppd spiceprefix=X b=0 m=1 body=VSS w=0.5u l=8400u value=4.32M}
C {sg13g2_pr/rppd.sym} 1010 400 0 0 {name=R1 model=rppd spiceprefix=X b=0 m=1 body=VSS w=0.5u l=900u value=463k}
C {lab_wire.sym} 1010 490 1 0 {name=l9 sig_type=std_logic lab=QB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1390 0 0 0 {name=MK1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1390 200 0 0 {name=MK2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 1410 200 0 1 {name=l10 sig_type=std_logic lab=VDD hide_texts=true}
C {lab_wire.sym} 1410 150 1 0 {name=l11 sig_type=std_logic lab=K1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 600 0 1 {name=MK3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=20u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 0 0 0 {name=MR model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=25u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 600 0 0 {name=MN0 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=20u}
C {lab_wire.sym} 1670 400 1 0 {name=l12 sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 600 0 0 {name=MO1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.5u l=20u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 600 0 0 {name=MO2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=20u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 600 0 0 {name=MO3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=40u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 600 0 0 {name=MO4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=20u}
C {lab_wire.sym} 1250 130 0 0 {name=l17 sig_type=std_logic lab=VCI}
C {lab_pin.sym} 60 870 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1710 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 950 0 0 {name=MS1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=100u}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 1040 0 0 {name=MS1b model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=100u}
C {lab_pin.sym} 170 1040 0 1 {name=l22 sig_type=std_logic lab=VDD hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 330 965 2 0 {name=CS1 model=cap_cmim spiceprefix=X m=1 w=4u l=4u hide_texts=true}
C {lab_wire.sym} 300 995 0 0 {name=l23 sig_type=std_logic lab=S1}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 1130 0 0 {name=MS1c model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=100u}
C {lab_pin.sym} 170 1130 0 1 {name=l24 sig_type=std_logic lab=VDD hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 330 1055 2 0 {name=CS2 model=cap_cmim spiceprefix=X m=1 w=4u l=4u hide_texts=true}
C {lab_wire.sym} 300 1085 0 0 {name=l25 sig_type=std_logic lab=S2}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 1220 0 0 {name=MS1d model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=100u}
C {lab_pin.sym} 170 1220 0 1 {name=l26 sig_type=std_logic lab=VDD hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 330 1145 2 0 {name=CS3 model=cap_cmim spiceprefix=X m=1 w=4u l=4u hide_texts=true}
C {lab_wire.sym} 300 1175 0 0 {name=l27 sig_type=std_logic lab=S3}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 1310 0 0 {name=MS1e model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=100u}
C {lab_pin.sym} 170 1310 0 1 {name=l28 sig_type=std_logic lab=VDD hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 330 1235 2 0 {name=CS4 model=cap_cmim spiceprefix=X m=1 w=4u l=4u hide_texts=true}
C {lab_wire.sym} 300 1265 0 0 {name=l29 sig_type=std_logic lab=S4}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 1400 0 0 {name=MS1f model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=100u}
C {lab_pin.sym} 170 1400 0 1 {name=l30 sig_type=std_logic lab=VDD hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 330 1325 2 0 {name=CS5 model=cap_cmim spiceprefix=X m=1 w=4u l=4u hide_texts=true}
C {lab_wire.sym} 300 1355 0 0 {name=l31 sig_type=std_logic lab=S5}
C {sg13g2_pr/cap_cmim.sym} 330 1420 2 0 {name=CS model=cap_cmim spiceprefix=X m=1 w=14u l=14u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1610 0 0 {name=MS2 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=80u l=1u}
C {lab_pin.sym} 460 1610 0 0 {name=l32 sig_type=std_logic lab=VA}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1520 0 0 {name=MSC1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=20u}
C {lab_pin.sym} 740 1520 0 1 {name=l33 sig_type=std_logic lab=VSS hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1610 0 0 {name=MSC2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=20u}
C {lab_wire.sym} 710 1565 0 0 {name=l34 sig_type=std_logic lab=SC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1610 0 0 {name=MS3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=40u}
C {lab_pin.sym} 1120 1490 0 1 {name=l35 sig_type=std_logic lab=VG}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1610 0 0 {name=MS4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=2u}
C {lab_pin.sym} 1320 1490 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1610 0 1 {name=l37 sig_type=std_logic lab=VSS hide_texts=true}
C {lab_pin.sym} 1320 1670 0 1 {name=l38 sig_type=std_logic lab=VOTA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1610 0 0 {name=MS5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=2u}
C {lab_pin.sym} 1520 1490 0 1 {name=l39 sig_type=std_logic lab=VCI}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1610 0 0 {name=MS7 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=40u}
C {lab_pin.sym} 1720 1490 0 1 {name=l40 sig_type=std_logic lab=IB_OTA1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1610 0 0 {name=MS8 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=40u}
C {lab_pin.sym} 1920 1490 0 1 {name=l41 sig_type=std_logic lab=IB_OTA2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1610 0 0 {name=MS9 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=40u}
C {lab_pin.sym} 2120 1490 0 1 {name=l42 sig_type=std_logic lab=IB_CTAT}
C {lab_wire.sym} 420 1450 0 0 {name=l43 sig_type=std_logic lab=SU}
