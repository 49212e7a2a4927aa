* kumosc frequency over supply, one run at 2.7, 3.15 and 3.6 V
.param vdd=3.3 range=0
.include benches/steady.spice

.control
set num_threads=1
let tstop = tsettle + twindow
* Each point starts from a fresh operating point: from the last point's running state the
* operating point failed in some runs. The supply is set through the vdd parameter, so that
* the latch held for the operating point (benches/start.spice) is held at this point's rail.
foreach supply 2.7 3.15 3.6
  alterparam vdd = $supply
  reset
  tran 2n $&tstop $&tsettle
  wrdata clk_{$supply}.txt v(clk) v(vdd)
end
.endc
.end
