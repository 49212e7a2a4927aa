* kumosc_ota alone: open-loop DC gain and input offset at the CTAT loop's bias and levels
.param vdd=3.3 vin=0.309 vout=1.012

Vsupply vdd 0 {vdd}
Ibias ibias 0 50n
Vp inp 0 dc {vin} ac 1
Cload out 0 50f
xdut vdd 0 inp inn out ibias kumosc_ota

* INN follows OUT's distance from the loop's level through a low pass of about 1e11 s, which
* holds OUT at that level in DC and leaves the loop open at 1 mHz
Bdistance distance 0 v = v(out) - {vout}
Rslow distance slow 1
Cslow slow 0 1e11
Bn inn 0 v = {vin} + v(slow)

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let offset_uv = (v(inn) - v(inp)) * -1e6
let level_error = abs(v(distance))
if level_error < 0.01
  echo "offset_uv = $&offset_uv"
  ac lin 1 1m 1m
  let gain_db = db(v(out))
  echo "gain_db = $&gain_db"
else
  echo "ERROR: OTA output not held at its level"
end
.endc
.end
