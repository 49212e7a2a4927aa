.ports VRING VSS RANGE_S TAP TAPB

# stage 1
MN1 sg13_hv_nmos TAPB TAP VSS VSS w=8u l=0.45u ; sets VRING near 0.59 V at 0.9 uA
MP1 sg13_hv_pmos TAPB TAP VRING VRING w=24u l=0.45u
MNR1 sg13_hv_nmos TAPB TAP sn1 VSS w=24u l=0.45u ng=3 ; three times the main fingers
MPR1 sg13_hv_pmos TAPB TAP sp1 VRING w=72u l=0.45u ng=3
MSN1 sg13_hv_nmos sn1 RANGE_S VSS VSS w=4u l=0.45u
MSP1 sg13_hv_nmos VRING RANGE_S sp1 VSS w=4u l=0.45u
CN1 cap_cmim TAPB VSS w=7u l=7u ; sets 1.00 MHz on the extracted ring (the kit's pre-layout estimates make the schematic slower)

# stage 2
MN2 sg13_hv_nmos n3 TAPB VSS VSS w=8u l=0.45u
MP2 sg13_hv_pmos n3 TAPB VRING VRING w=24u l=0.45u
MNR2 sg13_hv_nmos n3 TAPB sn2 VSS w=24u l=0.45u ng=3
MPR2 sg13_hv_pmos n3 TAPB sp2 VRING w=72u l=0.45u ng=3
MSN2 sg13_hv_nmos sn2 RANGE_S VSS VSS w=4u l=0.45u
MSP2 sg13_hv_nmos VRING RANGE_S sp2 VSS w=4u l=0.45u
CN2 cap_cmim n3 VSS w=7u l=7u

# stage 3
MN3 sg13_hv_nmos n4 n3 VSS VSS w=8u l=0.45u
MP3 sg13_hv_pmos n4 n3 VRING VRING w=24u l=0.45u
MNR3 sg13_hv_nmos n4 n3 sn3 VSS w=24u l=0.45u ng=3
MPR3 sg13_hv_pmos n4 n3 sp3 VRING w=72u l=0.45u ng=3
MSN3 sg13_hv_nmos sn3 RANGE_S VSS VSS w=4u l=0.45u
MSP3 sg13_hv_nmos VRING RANGE_S sp3 VSS w=4u l=0.45u
CN3 cap_cmim n4 VSS w=7u l=7u

# stage 4
MN4 sg13_hv_nmos n5 n4 VSS VSS w=8u l=0.45u
MP4 sg13_hv_pmos n5 n4 VRING VRING w=24u l=0.45u
MNR4 sg13_hv_nmos n5 n4 sn4 VSS w=24u l=0.45u ng=3
MPR4 sg13_hv_pmos n5 n4 sp4 VRING w=72u l=0.45u ng=3
MSN4 sg13_hv_nmos sn4 RANGE_S VSS VSS w=4u l=0.45u
MSP4 sg13_hv_nmos VRING RANGE_S sp4 VSS w=4u l=0.45u
CN4 cap_cmim n5 VSS w=7u l=7u

# stage 5
MN5 sg13_hv_nmos TAP n5 VSS VSS w=8u l=0.45u
MP5 sg13_hv_pmos TAP n5 VRING VRING w=24u l=0.45u
MNR5 sg13_hv_nmos TAP n5 sn5 VSS w=24u l=0.45u ng=3
MPR5 sg13_hv_pmos TAP n5 sp5 VRING w=72u l=0.45u ng=3
MSN5 sg13_hv_nmos sn5 RANGE_S VSS VSS w=4u l=0.45u
MSP5 sg13_hv_nmos VRING RANGE_S sp5 VSS w=4u l=0.45u
CN5 cap_cmim TAP VSS w=7u l=7u
