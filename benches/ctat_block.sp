* kumosc_ctat block: CTAT current at -40, 27 and 85 C, with the OTA closing the loop
.param vdd=3.3
Vsupply vdd 0 {vdd}

* iconst's bias outputs at 27 C, tt, as ideal sinks
Ibias ib_ctat 0 13n
Iota ib_ota 0 60n

xctat vdd 0 vgc vx vr vota ib_ctat kumosc_ctat

* the loop amplifier from its schematic
.include build/schematic/kumosc_ota.spice
xota vdd 0 vx vr vota ib_ota kumosc_ota

* one 2u/25u output unit on VGC, drain held 1.2 V below the supply as in the mirror
Vsense copy 0 {vdd - 1.2}
xcopy copy vgc vdd vdd sg13_hv_pmos w=2u l=25u ng=1

.options method=gear reltol=1e-4

.control
set num_threads=1
let unit = vector(3)
let unregulated = 0
let k = 0
foreach t -40 27 85
  option temp=$t
  op
  let unit[k] = abs(i(vsense))
  let unregulated = unregulated + (abs(v(vx) - v(vr)) gt 5e-3)
  let k = k + 1
end

* the loop must hold VR at VX at every temperature, or the current means nothing
if unregulated > 0
  echo "ERROR: VR does not follow VX"
else
  let unit_na = unit[1] * 1e9
  let slope = (unit[2] - unit[0]) / unit[1] / 125 * 1e6
  let cold = unit[0] / unit[1]
  let hot = unit[2] / unit[1]
  echo "unit_na = $&unit_na"
  echo "slope_ppm = $&slope"
  echo "cold_ratio = $&cold"
  echo "hot_ratio = $&hot"
end
.endc
.end
