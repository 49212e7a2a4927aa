.ports VDD VSS VG VA VB VOTA IB_OTA1 IB_OTA2 IB_CTAT IB_CAS
# constant master
MM1 sg13_hv_pmos VG VG VDD VDD w=2u l=25u ; eight units, for the pole at VG
MM2 sg13_hv_pmos VG VG VDD VDD w=2u l=25u
MM3 sg13_hv_pmos VG VG VDD VDD w=2u l=25u
MM4 sg13_hv_pmos VG VG VDD VDD w=2u l=25u
MM5 sg13_hv_pmos VG VG VDD VDD w=2u l=25u
MM6 sg13_hv_pmos VG VG VDD VDD w=2u l=25u
MM7 sg13_hv_pmos VG VG VDD VDD w=2u l=25u
MM8 sg13_hv_pmos VG VG VDD VDD w=2u l=25u
# loop driver
MD sg13_hv_nmos VG VOTA VSS VSS w=2u l=25u ; strong inversion, keeps the gain outside the OTA below one
# branch pair
MA1 sg13_hv_pmos DA VG VDD VDD w=2.1u l=25u ; 5% wide, so the resistor-only state still drives up
MA2 sg13_hv_pmos DA VG VDD VDD w=2.1u l=25u
MB1 sg13_hv_pmos DB VG VDD VDD w=2u l=25u
MB2 sg13_hv_pmos DB VG VDD VDD w=2u l=25u
# branch cascodes
MCA sg13_hv_pmos VA VCI DA VDD w=8u l=1u ng=2
MCB sg13_hv_pmos VB VCI DB VDD w=8u l=1u ng=2
# cascode bias
MK1 sg13_hv_pmos K1 K1 VDD VDD w=2u l=25u ; one unit, so DA and DB sit at the master's VSD
MK2 sg13_hv_pmos VCI VCI K1 VDD w=4u l=1u
MK3 sg13_hv_nmos VCI NB VSS VSS w=2u l=20u
# node A
Q1_1 npn13G2 VA VA VSS VSS Nx=1 ; 4 of 36 in the common centroid
Q1_2 npn13G2 VA VA VSS VSS Nx=1
Q1_3 npn13G2 VA VA VSS VSS Nx=1
Q1_4 npn13G2 VA VA VSS VSS Nx=1
R2A rppd VA VSS w=0.5u l=8400u b=0 body=VSS
# node B
R1 rppd VB QB w=0.5u l=900u b=0 body=VSS
Q2_1 npn13G2 QB QB VSS VSS Nx=1
Q2_2 npn13G2 QB QB VSS VSS Nx=1
Q2_3 npn13G2 QB QB VSS VSS Nx=1
Q2_4 npn13G2 QB QB VSS VSS Nx=1
Q2_5 npn13G2 QB QB VSS VSS Nx=1
Q2_6 npn13G2 QB QB VSS VSS Nx=1
Q2_7 npn13G2 QB QB VSS VSS Nx=1
Q2_8 npn13G2 QB QB VSS VSS Nx=1
Q2_9 npn13G2 QB QB VSS VSS Nx=1
Q2_10 npn13G2 QB QB VSS VSS Nx=1
Q2_11 npn13G2 QB QB VSS VSS Nx=1
Q2_12 npn13G2 QB QB VSS VSS Nx=1
Q2_13 npn13G2 QB QB VSS VSS Nx=1
Q2_14 npn13G2 QB QB VSS VSS Nx=1
Q2_15 npn13G2 QB QB VSS VSS Nx=1
Q2_16 npn13G2 QB QB VSS VSS Nx=1
Q2_17 npn13G2 QB QB VSS VSS Nx=1
Q2_18 npn13G2 QB QB VSS VSS Nx=1
Q2_19 npn13G2 QB QB VSS VSS Nx=1
Q2_20 npn13G2 QB QB VSS VSS Nx=1
Q2_21 npn13G2 QB QB VSS VSS Nx=1
Q2_22 npn13G2 QB QB VSS VSS Nx=1
Q2_23 npn13G2 QB QB VSS VSS Nx=1
Q2_24 npn13G2 QB QB VSS VSS Nx=1
Q2_25 npn13G2 QB QB VSS VSS Nx=1
Q2_26 npn13G2 QB QB VSS VSS Nx=1
Q2_27 npn13G2 QB QB VSS VSS Nx=1
Q2_28 npn13G2 QB QB VSS VSS Nx=1
Q2_29 npn13G2 QB QB VSS VSS Nx=1
Q2_30 npn13G2 QB QB VSS VSS Nx=1
Q2_31 npn13G2 QB QB VSS VSS Nx=1
Q2_32 npn13G2 QB QB VSS VSS Nx=1
R2B rppd VB VSS w=0.5u l=8400u b=0 body=VSS
# NMOS bias reference
MR sg13_hv_pmos NB VG VDD VDD w=2u l=25u
MN0 sg13_hv_nmos NB NB VSS VSS w=2u l=20u
# bias outputs
MO1 sg13_hv_nmos IB_OTA1 NB VSS VSS w=1.5u l=20u ; three quarters of a unit: half settled too slowly when hot, a whole unit cut the gain margin
MO2 sg13_hv_nmos IB_OTA2 NB VSS VSS w=1u l=20u
MO3 sg13_hv_nmos IB_CTAT NB VSS VSS w=0.5u l=40u ; an eighth, extractor bias
MO4 sg13_hv_nmos IB_CAS NB VSS VSS w=2u l=20u ; saturated down to 0.4 V
# start-up
MS1 sg13_hv_pmos S1 VSS VDD VDD w=0.3u l=100u ; six in series, 40 to 100 nA, at the 0.3 um minimum width
MS1b sg13_hv_pmos S2 VSS S1 VDD w=0.3u l=100u
MS1c sg13_hv_pmos S3 VSS S2 VDD w=0.3u l=100u
MS1d sg13_hv_pmos S4 VSS S3 VDD w=0.3u l=100u
MS1e sg13_hv_pmos S5 VSS S4 VDD w=0.3u l=100u
MS1f sg13_hv_pmos SU VSS S5 VDD w=0.3u l=100u
CS1 cap_cmim S1 VDD w=4u l=4u ; holds each inner node of the chain to VDD while the channels invert on a cold ramp
CS2 cap_cmim S2 VDD w=4u l=4u
CS3 cap_cmim S3 VDD w=4u l=4u
CS4 cap_cmim S4 VDD w=4u l=4u
CS5 cap_cmim S5 VDD w=4u l=4u
CS cap_cmim SU VDD w=14u l=14u ; lifts SU on a fast ramp, before the chain does; sized for the 0.3 um chain
MS2 sg13_hv_nmos SU VA VSS VSS w=80u l=1u ng=8 ; wide, so it lets go well below the final VA when cold
MS3 sg13_hv_nmos VG SU VSS VSS w=0.3u l=40u ; pulls the master gate line low, weak to avoid an overshoot
MS4 sg13_hv_nmos VDD SU VOTA VSS w=1u l=2u
MS5 sg13_hv_nmos VCI SU VSS VSS w=1u l=2u ; opens the branch cascodes before NB is up
# start-up clamp
MSC1 sg13_hv_nmos SU SU SC VSS w=0.5u l=20u ; two VGS on SU keep the VOTA floor below its final value
MSC2 sg13_hv_nmos SC SC VSS VSS w=0.5u l=20u
# bias boosts while starting
MS7 sg13_hv_nmos IB_OTA1 SU VSS VSS w=0.3u l=40u
MS8 sg13_hv_nmos IB_OTA2 SU VSS VSS w=0.3u l=40u
MS9 sg13_hv_nmos IB_CTAT SU VSS VSS w=0.3u l=40u ; charges the extractor node before the start-up lets go
