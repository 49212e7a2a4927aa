.ports VDD VSS VG VGC IB_CAS RANGE RANGE_S VRING ILIM
.note Unit device is sg13_hv_pmos 2u/25u, the same as the VG and VGC masters, so every output copies one master unit.
.note Low range: 5 constant and 4 CTAT units. RANGE adds three more groups of each, so the high range carries four times both.
.note The CTAT master has ten units, so a CTAT unit carries a tenth of the CTAT current.
# cascode bias stack
MB1 sg13_hv_pmos VB1 VB1 VDD VDD w=2u l=25u ; unit diode, so every output unit sits at the VSD of a master unit
MB2 sg13_hv_pmos IB_CAS IB_CAS VB1 VDD w=4u l=1u ; one cascode unit at one unit current, the cascodes' own density
# low range units
MKL1 sg13_hv_pmos DL VG VDD VDD w=2u l=25u ; 50 um2 each for matching
MKL2 sg13_hv_pmos DL VG VDD VDD w=2u l=25u
MKL3 sg13_hv_pmos DL VG VDD VDD w=2u l=25u
MKL4 sg13_hv_pmos DL VG VDD VDD w=2u l=25u
MKL5 sg13_hv_pmos DL VG VDD VDD w=2u l=25u
MTL1 sg13_hv_pmos DL VGC VDD VDD w=2u l=25u ; 4 units of a tenth of the CTAT current each; one master unit more or less moves the share by about 2%
MTL2 sg13_hv_pmos DL VGC VDD VDD w=2u l=25u
MTL3 sg13_hv_pmos DL VGC VDD VDD w=2u l=25u
MTL4 sg13_hv_pmos DL VGC VDD VDD w=2u l=25u

# high range units
MKH1 sg13_hv_pmos DH VG VDD VDD w=2u l=25u ; three more groups of five
MKH2 sg13_hv_pmos DH VG VDD VDD w=2u l=25u
MKH3 sg13_hv_pmos DH VG VDD VDD w=2u l=25u
MKH4 sg13_hv_pmos DH VG VDD VDD w=2u l=25u
MKH5 sg13_hv_pmos DH VG VDD VDD w=2u l=25u
MKH6 sg13_hv_pmos DH VG VDD VDD w=2u l=25u
MKH7 sg13_hv_pmos DH VG VDD VDD w=2u l=25u
MKH8 sg13_hv_pmos DH VG VDD VDD w=2u l=25u
MKH9 sg13_hv_pmos DH VG VDD VDD w=2u l=25u
MKH10 sg13_hv_pmos DH VG VDD VDD w=2u l=25u
MKH11 sg13_hv_pmos DH VG VDD VDD w=2u l=25u
MKH12 sg13_hv_pmos DH VG VDD VDD w=2u l=25u
MKH13 sg13_hv_pmos DH VG VDD VDD w=2u l=25u
MKH14 sg13_hv_pmos DH VG VDD VDD w=2u l=25u
MKH15 sg13_hv_pmos DH VG VDD VDD w=2u l=25u
MTH1 sg13_hv_pmos DH VGC VDD VDD w=2u l=25u ; three more groups of four
MTH2 sg13_hv_pmos DH VGC VDD VDD w=2u l=25u
MTH3 sg13_hv_pmos DH VGC VDD VDD w=2u l=25u
MTH4 sg13_hv_pmos DH VGC VDD VDD w=2u l=25u
MTH5 sg13_hv_pmos DH VGC VDD VDD w=2u l=25u
MTH6 sg13_hv_pmos DH VGC VDD VDD w=2u l=25u
MTH7 sg13_hv_pmos DH VGC VDD VDD w=2u l=25u
MTH8 sg13_hv_pmos DH VGC VDD VDD w=2u l=25u
MTH9 sg13_hv_pmos DH VGC VDD VDD w=2u l=25u
MTH10 sg13_hv_pmos DH VGC VDD VDD w=2u l=25u
MTH11 sg13_hv_pmos DH VGC VDD VDD w=2u l=25u
MTH12 sg13_hv_pmos DH VGC VDD VDD w=2u l=25u

# restorer limit units
MIL1 sg13_hv_pmos DIL VG VDD VDD w=2u l=25u ; ILIM is one constant unit per group
MIH1 sg13_hv_pmos DIH VG VDD VDD w=2u l=25u
MIH2 sg13_hv_pmos DIH VG VDD VDD w=2u l=25u
MIH3 sg13_hv_pmos DIH VG VDD VDD w=2u l=25u
# output cascodes
MCL sg13_hv_pmos VRING IB_CAS DL VDD w=36u l=1u ng=3 ; 4 um of cascode per output unit, in 12 um fingers so the extracted netlist stays small
MCH sg13_hv_pmos VRING CGR DH VDD w=108u l=1u ng=9 ; gate switched by RANGE_S
MCIL sg13_hv_pmos ILIM IB_CAS DIL VDD w=4u l=1u
MCIH sg13_hv_pmos ILIM CGR DIH VDD w=12u l=1u
# range switches on cascode gates
MSN sg13_hv_nmos CGR RANGE_S IB_CAS VSS w=0.5u l=10u ; long, so the crossover current during the ramp stays small
MSP sg13_hv_pmos CGR RANGE_S VDD VDD w=0.5u l=10u ; parks the range cascodes off
CCG cap_cmim CGR VDD w=26u l=26u ; 1.0 pF opens the range cascodes over several us, so the unit gate charge moves VG slowly
# slow range driver
MRP sg13_hv_pmos RANGE_B RANGE VDD VDD w=1u l=0.5u
MRN sg13_hv_nmos RANGE_B RANGE VSS VSS w=1u l=0.5u
MDP1 sg13_hv_pmos DDP VG VDD VDD w=2u l=25u ; one unit charges RANGE_S
MDP2 sg13_hv_pmos RANGE_S RANGE_B DDP VDD w=1u l=0.5u
MDN2 sg13_hv_nmos RANGE_S RANGE_B DDN VSS w=1u l=0.5u
MDN1 sg13_hv_nmos DDN NBIAS VSS VSS w=2u l=20u ; one unit discharges RANGE_S
MDB sg13_hv_pmos NBIAS VG VDD VDD w=2u l=25u ; unit into the NMOS diode
MDD sg13_hv_nmos NBIAS NBIAS VSS VSS w=2u l=20u
CRS cap_cmim RANGE_S VSS w=15u l=15u ; 0.34 pF sets a ramp near 10 us with one unit
# ring supply decoupling
CDEC cap_cmim VRING VSS w=36u l=36u ; about 2 pF against ring current spikes
