* kumosc through a RANGE toggle at tevent, from low to high (range 0) or from high to low (range 1)
.param vdd=3.3 range=0 tevent=4u
.csparam tstop={tevent + 31u}
.include cells/kumosc.spice

* rail, load and a RANGE pin driven as in the fixture, toggled after the start
Rsupply vsrc vdd 1m
Cdecap vdd 0 100p
Vsupply vsrc 0 {vdd}
Vrange rangesrc 0 PWL(0 {range*vdd} {tevent} {range*vdd} {tevent + 5n} {(1-range)*vdd})
Rrange rangesrc range 1k
Crange range 0 0.5p
Cload clk 0 50f
xdut vdd 0 range clk kumosc
.include benches/start.spice

.control
set num_threads=1
tran 2n $&tstop
wrdata clk.txt v(clk) v(vdd)
wrdata event.txt v(range)
.endc
.end
