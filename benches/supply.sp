* kumosc frequency over supply, one run at 2.7, 3.15 and 3.6 V
.param vdd=3.3 range=0
.include benches/steady.spice

.control
set num_threads=1
let tstop = tsettle + twindow
* Each point starts from a fresh operating point: from the last point's running state the
* operating point failed in some runs.
foreach supply 2.7 3.15 3.6
  reset
  alter vsupply dc=$supply
  tran 2n $&tstop $&tsettle
  wrdata clk_{$supply}.txt v(clk) v(vdd)
end
.endc
.end
