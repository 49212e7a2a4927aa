.ports VDD VSS TAP TAPB ILIM CLK

# limit bias
MD sg13_hv_nmos ILIM ILIM VSS VSS w=2u l=4u
MC sg13_hv_nmos pb ILIM VSS VSS w=1u l=4u ; half of ILIM
MPD sg13_hv_pmos pb pb VDD VDD w=1u l=4u
CD cap_cmim ILIM VSS w=10u l=10u ; soaks up cascode kick from A and B

# limited load
MLA sg13_hv_pmos ya pb VDD VDD w=1u l=4u ; half of ILIM, so the weak tap drive at 85 C and 3.6 V still pulls A and B down
MLB sg13_hv_pmos yb pb VDD VDD w=1u l=4u
MXA sg13_hv_pmos A B ya VDD w=1u l=0.45u
MXB sg13_hv_pmos B A yb VDD w=1u l=0.45u

# input pair
MTA sg13_hv_pmos TAIL pb VDD VDD w=1u l=4u ; two halves of ILIM, one on each side of the layout
MTB sg13_hv_pmos TAIL pb VDD VDD w=1u l=4u
MPA sg13_hv_pmos da TAPB TAIL VDD w=2u l=0.45u ; compares two ring nodes, so both CLK edges come from one crossing
MPB sg13_hv_pmos db TAP TAIL VDD w=2u l=0.45u
MDA sg13_hv_nmos da da VSS VSS w=0.3u l=1u
MDB sg13_hv_nmos db db VSS VSS w=0.3u l=1u
MKA sg13_hv_nmos da ILIM VSS VSS w=0.3u l=4u ; sinks 0.15 ILIM, so the losing side's diode is pulled off and not left to leak down
MKB sg13_hv_nmos db ILIM VSS VSS w=0.3u l=4u

# pull-down pair
MIA sg13_hv_nmos xa da VSS VSS w=4u l=0.45u ; thirty times the winning side's current, several times ILIM
MIB sg13_hv_nmos xb db VSS VSS w=4u l=0.45u
MCA sg13_hv_nmos A ILIM xa VSS w=4u l=0.45u ; keeps the VDD swing of A off the pull-down and its gate da
MCB sg13_hv_nmos B ILIM xb VSS w=4u l=0.45u

# node sensors
MAN sg13_hv_nmos ab A VSS VSS w=0.3u l=8u ; weak, so the switching point sits high and the lift runs until A is nearly at VDD
MAP sg13_hv_pmos ab A VDD VDD w=1u l=0.45u ; strong, so ab rises within ns as A falls
MASN sg13_hv_nmos as ab VSS VSS w=1u l=0.45u ; low threshold, so the keeper is called while ab is still rising
MASP sg13_hv_pmos as ab VDD VDD w=0.3u l=1u
MBN sg13_hv_nmos bb B VSS VSS w=0.3u l=8u ; as MAN
MBP sg13_hv_pmos bb B VDD VDD w=1u l=0.45u ; as MAP
MBSN sg13_hv_nmos bs bb VSS VSS w=1u l=0.45u ; as MASN
MBSP sg13_hv_pmos bs bb VDD VDD w=0.3u l=1u

# fall keepers
MKDAN sg13_hv_nmos kda as VSS VSS w=0.3u l=0.45u
MKDAP sg13_hv_pmos kda as VDD VDD w=0.6u l=0.45u
MFA sg13_hv_nmos A kda fa VSS w=0.3u l=1u ; finishes the fall of A; gated by a full-swing buffer, since a keeper on ab itself stopped ngspice
MFA2 sg13_hv_nmos fa ka VSS VSS w=0.3u l=0.45u ; lets go as soon as the lift on A starts
MKDBN sg13_hv_nmos kdb bs VSS VSS w=0.3u l=0.45u
MKDBP sg13_hv_pmos kdb bs VDD VDD w=0.6u l=0.45u
MFB sg13_hv_nmos B kdb fb VSS w=0.3u l=1u ; as MFA
MFB2 sg13_hv_nmos fb kb VSS VSS w=0.3u l=0.45u

# lift B after A falls
MKBN1 sg13_hv_nmos kb ab kbm VSS w=1u l=0.45u
MKBN2 sg13_hv_nmos kbm qb VSS VSS w=1u l=0.45u
MKBP1 sg13_hv_pmos kb ab VDD VDD w=1u l=0.45u
MKBP2 sg13_hv_pmos kb qb VDD VDD w=1u l=0.45u
MLIFTB sg13_hv_pmos B kb VDD VDD w=1u l=0.45u ; overrides ILIM so B rises in a few ns

# lift A after B falls
MKAN1 sg13_hv_nmos ka bb kam VSS w=1u l=0.45u
MKAN2 sg13_hv_nmos kam q VSS VSS w=1u l=0.45u
MKAP1 sg13_hv_pmos ka bb VDD VDD w=1u l=0.45u
MKAP2 sg13_hv_pmos ka q VDD VDD w=1u l=0.45u
MLIFTA sg13_hv_pmos A ka VDD VDD w=1u l=0.45u

# set on A falling
MSN1 sg13_hv_nmos setn ab s1 VSS w=1.5u l=0.45u
MSN2 sg13_hv_nmos s1 bs s2 VSS w=1.5u l=0.45u
MSN3 sg13_hv_nmos s2 qb VSS VSS w=1.5u l=0.45u
MSP1 sg13_hv_pmos setn ab VDD VDD w=1u l=0.45u
MSP2 sg13_hv_pmos setn bs VDD VDD w=1u l=0.45u
MSP3 sg13_hv_pmos setn qb VDD VDD w=1u l=0.45u

# reset on B falling
MRN1 sg13_hv_nmos resetn bb r1 VSS w=1.5u l=0.45u
MRN2 sg13_hv_nmos r1 as r2 VSS w=1.5u l=0.45u
MRN3 sg13_hv_nmos r2 q VSS VSS w=1.5u l=0.45u
MRP1 sg13_hv_pmos resetn bb VDD VDD w=1u l=0.45u
MRP2 sg13_hv_pmos resetn as VDD VDD w=1u l=0.45u
MRP3 sg13_hv_pmos resetn q VDD VDD w=1u l=0.45u

# latch
MQN1 sg13_hv_nmos q setn qm VSS w=1u l=0.45u
MQN2 sg13_hv_nmos qm qb VSS VSS w=1u l=0.45u
MQP1 sg13_hv_pmos q setn VDD VDD w=1u l=0.45u
MQP2 sg13_hv_pmos q qb VDD VDD w=1u l=0.45u
MQBN1 sg13_hv_nmos qb resetn qbm VSS w=1u l=0.45u
MQBN2 sg13_hv_nmos qbm q VSS VSS w=1u l=0.45u
MQBP1 sg13_hv_pmos qb resetn VDD VDD w=1u l=0.45u
MQBP2 sg13_hv_pmos qb q VDD VDD w=1u l=0.45u

# pre-driver
MPRN sg13_hv_nmos qd q VSS VSS w=0.5u l=1u
MPRP sg13_hv_pmos qd q VDD VDD w=1u l=1u

# output
MON sg13_hv_nmos CLK qd VSS VSS w=1u l=0.45u
MOP sg13_hv_pmos CLK qd VDD VDD w=2u l=0.45u
