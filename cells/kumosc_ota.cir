.ports VDD VSS INP INN OUT IBIAS
.note IBIAS is a current sunk from the bias diode MPB: 75 nA in the constant loop, 50 nA in the CTAT loop.
# bias diode
MPB sg13_hv_pmos IBIAS IBIAS VDD VDD w=2u l=25u ; same unit as the mirror
# tail source
MPT1 sg13_hv_pmos TAIL IBIAS VDD VDD w=2u l=25u ; two units, twice IBIAS
MPT2 sg13_hv_pmos TAIL IBIAS VDD VDD w=2u l=25u
# input pair
MP1 sg13_hv_pmos X INP TAIL VDD w=4u l=12.5u ; 50 um2 for offset. The bulk on VDD lifts TAIL by about 0.5 V, which keeps the pair saturated with 0.125 V at its inputs
MP2 sg13_hv_pmos Y INN TAIL VDD w=4u l=12.5u
# mirror load
MN1 sg13_hv_nmos Y Y VSS VSS w=2u l=25u
MN2 sg13_hv_nmos X Y VSS VSS w=2u l=25u
# second stage
MN3 sg13_hv_nmos OUT X VSS VSS w=4u l=25u ng=2 ; twice the load density, no systematic offset
MP3 sg13_hv_pmos OUT IBIAS VDD VDD w=2u l=25u
MP4 sg13_hv_pmos OUT IBIAS VDD VDD w=2u l=25u
# Miller compensation
RZ rppd X Z w=0.5u l=3200u b=0 body=VSS ; above 1/gm2, puts the zero in the left half plane
CC cap_cmim Z OUT w=31u l=31u ; about 1.4 pF
