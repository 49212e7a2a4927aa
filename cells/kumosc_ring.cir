.ports VRING VSS RANGE_S TAP TAPB

# stage 1
MN1 sg13_hv_nmos n2 n1 VSS VSS w=8u l=0.45u ; sets VRING near 0.59 V at 0.9 uA
MP1 sg13_hv_pmos n2 n1 VRING VRING w=24u l=0.45u
MNR1 sg13_hv_nmos n2 n1 sn1 VSS w=24u l=0.45u ng=3 ; three times the main fingers
MPR1 sg13_hv_pmos n2 n1 sp1 VRING w=72u l=0.45u ng=3
MSN1 sg13_hv_nmos sn1 RANGE_S VSS VSS w=4u l=0.45u
MSP1 sg13_hv_nmos VRING RANGE_S sp1 VSS w=4u l=0.45u
CN1 cap_cmim n2 VSS w=6.4u l=6.4u ; sets 1.00 MHz on the extracted ring (the kit's pre-layout estimates make the schematic slower)

# stage 2
MN2 sg13_hv_nmos n3 n2 VSS VSS w=8u l=0.45u
MP2 sg13_hv_pmos n3 n2 VRING VRING w=24u l=0.45u
MNR2 sg13_hv_nmos n3 n2 sn2 VSS w=24u l=0.45u ng=3
MPR2 sg13_hv_pmos n3 n2 sp2 VRING w=72u l=0.45u ng=3
MSN2 sg13_hv_nmos sn2 RANGE_S VSS VSS w=4u l=0.45u
MSP2 sg13_hv_nmos VRING RANGE_S sp2 VSS w=4u l=0.45u
CN2 cap_cmim n3 VSS w=6.4u l=6.4u

# stage 3
MN3 sg13_hv_nmos n4 n3 VSS VSS w=8u l=0.45u
MP3 sg13_hv_pmos n4 n3 VRING VRING w=24u l=0.45u
MNR3 sg13_hv_nmos n4 n3 sn3 VSS w=24u l=0.45u ng=3
MPR3 sg13_hv_pmos n4 n3 sp3 VRING w=72u l=0.45u ng=3
MSN3 sg13_hv_nmos sn3 RANGE_S VSS VSS w=4u l=0.45u
MSP3 sg13_hv_nmos VRING RANGE_S sp3 VSS w=4u l=0.45u
CN3 cap_cmim n4 VSS w=6.4u l=6.4u

# stage 4
MN4 sg13_hv_nmos n5 n4 VSS VSS w=8u l=0.45u
MP4 sg13_hv_pmos n5 n4 VRING VRING w=24u l=0.45u
MNR4 sg13_hv_nmos n5 n4 sn4 VSS w=24u l=0.45u ng=3
MPR4 sg13_hv_pmos n5 n4 sp4 VRING w=72u l=0.45u ng=3
MSN4 sg13_hv_nmos sn4 RANGE_S VSS VSS w=4u l=0.45u
MSP4 sg13_hv_nmos VRING RANGE_S sp4 VSS w=4u l=0.45u
CN4 cap_cmim n5 VSS w=6.4u l=6.4u

# stage 5
MN5 sg13_hv_nmos n1 n5 VSS VSS w=8u l=0.45u
MP5 sg13_hv_pmos n1 n5 VRING VRING w=24u l=0.45u
MNR5 sg13_hv_nmos n1 n5 sn5 VSS w=24u l=0.45u ng=3
MPR5 sg13_hv_pmos n1 n5 sp5 VRING w=72u l=0.45u ng=3
MSN5 sg13_hv_nmos sn5 RANGE_S VSS VSS w=4u l=0.45u
MSP5 sg13_hv_nmos VRING RANGE_S sp5 VSS w=4u l=0.45u
CN5 cap_cmim n1 VSS w=6.4u l=6.4u

# phase splitter
MSHN sg13_hv_nmos s n1 VSS VSS w=1u l=0.45u
MSHP sg13_hv_pmos s n1 VRING VRING w=3u l=0.45u ; same ratio as the ring, so it trips at the ring's own threshold
MTN1 sg13_hv_nmos t1 s VSS VSS w=1.2u l=0.45u ; a little above MBN1, so TAP's rise keeps pace with TAPB's
MTP1 sg13_hv_pmos t1 s VRING VRING w=3u l=0.45u
MTN2 sg13_hv_nmos TAP t1 VSS VSS w=3u l=0.45u ; stronger, for the restorer's 20 um gate and wire
MTP2 sg13_hv_pmos TAP t1 VRING VRING w=7u l=0.45u ; lighter than 3x, so t1 is not slowed
MBN1 sg13_hv_nmos TAPB s VSS VSS w=1u l=0.45u
MBP1 sg13_hv_pmos TAPB s VRING VRING w=2u l=0.45u ; one inverter for TAPB, sized so its rise lands with TAP's (1.5u failed at ss_cold, 2.5u gave 43% at tt)
