* kumosc frequency over temperature, one run at five temperatures
.param vdd=3.3 range=0
.include benches/steady.spice

.control
set num_threads=1
let tstop = tsettle + twindow
* Each point starts from a fresh operating point: from the last point's running state the
* operating point failed in some runs.
foreach temperature -40 -10 27 55 85
  reset
  option temp=$temperature
  tran 2n $&tstop $&tsettle
  wrdata clk_{$temperature}.txt v(clk) v(vdd)
end
.endc
.end
