* kumosc top level
.include cells/kumosc_bias.spice
.subckt kumosc VDD VSS RANGE CLK
xbias VDD VSS VG VGC IB_CAS kumosc_bias
xmirror VDD VSS VG VGC IB_CAS RANGE RANGE_S VRING ILIM kumosc_mirror
xring VRING VSS RANGE_S TAP TAPB kumosc_ring
xrestorer VDD VSS TAP TAPB ILIM CLK kumosc_restorer
.ends kumosc
