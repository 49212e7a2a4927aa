* kumosc drawn top level: CLK frequency into 50 fF
.param vdd=3.3 range=0
.include benches/steady.spice

.control
set num_threads=1
let tstop = tsettle + twindow
tran 2n $&tstop $&tsettle
wrdata clk.txt v(clk) v(vdd)
wrdata latch.txt v(xdut.xrestorer.setn) v(xdut.xrestorer.resetn) v(vdd)
.endc
.end
