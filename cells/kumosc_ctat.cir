.ports VDD VSS VGC VX VR VOTA IB_CTAT
# extractor bias copy
MX1 sg13_hv_pmos IB_CTAT IB_CTAT VDD VDD w=0.5u l=25u
MX2 sg13_hv_pmos VX IB_CTAT VDD VDD w=0.5u l=25u
# threshold extractor
MX3 sg13_hv_pmos VSS VSS VX VX w=200u l=0.5u ng=2 ; deep subthreshold, steepens the slope; two long fingers, since the extracted netlist carries every finger as a device
# follower
MF sg13_hv_nmos VGC VOTA VR VSS w=4u l=2u
R3 rppd VR VSS w=1u l=2650u b=0 body=VSS
# CTAT master
MC1 sg13_hv_pmos VGC VGC VDD VDD w=2u l=25u ; ten units: one more or less moves the CTAT share by about 2% of the ring current
MC2 sg13_hv_pmos VGC VGC VDD VDD w=2u l=25u
MC3 sg13_hv_pmos VGC VGC VDD VDD w=2u l=25u
MC4 sg13_hv_pmos VGC VGC VDD VDD w=2u l=25u
MC5 sg13_hv_pmos VGC VGC VDD VDD w=2u l=25u
MC6 sg13_hv_pmos VGC VGC VDD VDD w=2u l=25u
MC7 sg13_hv_pmos VGC VGC VDD VDD w=2u l=25u
MC8 sg13_hv_pmos VGC VGC VDD VDD w=2u l=25u
MC9 sg13_hv_pmos VGC VGC VDD VDD w=2u l=25u
MC10 sg13_hv_pmos VGC VGC VDD VDD w=2u l=25u
