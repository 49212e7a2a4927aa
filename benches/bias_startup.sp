* kumosc bias start-up on a fast and a slow supply ramp
.include cells/kumosc_bias.spice

.param tramp = 10u
Vsupply vdd 0 pwl(0 0 {tramp} {vdd})
xbias vdd 0 vg vgc ib_cas kumosc_bias

* mirror load: every unit gate on each master in the high range (27 on VG, 16 on VGC),
* drains held 1.2 V below the supply
Bheld held 0 v = max(v(vdd) - 1.2, 0)
Vsenseg held drain_g 0
Vsensec held drain_c 0
Vcas ib_cas 0 1.0
xloadg drain_g vg vdd vdd sg13_hv_pmos w=54u l=25u ng=27
xloadc drain_c vgc vdd vdd sg13_hv_pmos w=32u l=25u ng=16

* tolerances come from the configuration ([spice] options)
.options method=gear

.control
set num_threads=1
save vdd xbias.va xbias.xiconst.qb i(vsenseg) i(vsensec)

* settle: last sample outside 1% of the final value, found on the whole vector at once
tran 50n 200u 0 100n
let ig = i(vsenseg)
let ic = i(vsensec)
let n = length(time)
let bad = (abs(ig / ig[n - 1] - 1) gt 0.01) + (abs(ic / ic[n - 1] - 1) gt 0.01) gt 0
let last = vecmax(bad * vector(n))
let settle = time[last + 1] * 1e6
let late = (time[last] gt 150e-6) + (vecmax(bad) lt 1) + (abs(ig[n - 1]) lt 0.24e-6) + (abs(ic[n - 1]) lt 0.24e-6)
let vce = vecmax(v(xbias.va)) + (vecmax(v(xbias.xiconst.qb)) - vecmax(v(xbias.va))) * (vecmax(v(xbias.xiconst.qb)) gt vecmax(v(xbias.va)))
set settle_fast = "$&settle"
set late_fast = "$&late"
set vce_fast = "$&vce"

alterparam tramp = 1m
reset
tran 0.5u 1.2m 0 1u
let ig = i(vsenseg)
let ic = i(vsensec)
let n = length(time)
let bad = (abs(ig / ig[n - 1] - 1) gt 0.01) + (abs(ic / ic[n - 1] - 1) gt 0.01) gt 0
let last = vecmax(bad * vector(n))
* a negative time means both currents were within 1% before the ramp ended, so the row counts it as 0
let early = (time[last + 1] - 1e-3) * 1e6
let settle = (early + abs(early)) / 2
let late = (time[last] gt 1.15e-3) + (vecmax(bad) lt 1) + (abs(ig[n - 1]) lt 0.24e-6) + (abs(ic[n - 1]) lt 0.24e-6)
let vce = vecmax(v(xbias.va)) + (vecmax(v(xbias.xiconst.qb)) - vecmax(v(xbias.va))) * (vecmax(v(xbias.xiconst.qb)) gt vecmax(v(xbias.va)))
let vce = vce + ($vce_fast - vce) * ($vce_fast gt vce)

* a current still moving near the end of a run, one that never started, or one never seen outside 1%
* (the supply starts at 0 V, so that means a broken measurement) has no final value
if $late_fast
  echo "ERROR: bias currents did not start or settle after the 10 us ramp"
else
  echo "settle_us = $settle_fast"
end
if late
  echo "ERROR: bias currents did not start or settle after the 1 ms ramp"
else
  echo "settle_slow_us = $&settle"
  echo "settle_slow_signed_us = $&early"
end
echo "vce_max_v = $&vce"
.endc

.end
