* kumosc_iconst with the constant loop's OTA: one master unit's current over temperature, and dVBE
.param vdd=3.3

Vdd vdd 0 {vdd}

* the first OTA from its schematic, as in kumosc_bias
.include build/schematic/kumosc_ota.spice
xiconst vdd 0 vg va vb vota ib_ota1 ib_ota2 ib_ctat ib_cas kumosc_iconst
xota vdd 0 va vb vota ib_ota1 kumosc_ota

* the other bias outputs sink from fixed drains
Vota2 vdd ib_ota2 1.2
Vctat vdd ib_ctat 1.2
Vcas ib_cas 0 1.0

* one mirror unit on VG, drain held 1.2 V below the supply
xunit unit vg vdd vdd sg13_hv_pmos w=2u l=25u ng=1
Vunit unit 0 {vdd - 1.2}

* Round junction-drop starting values for the nodes on the poly resistors, as in the
* whole-circuit benches: from all zeros the operating point failed at ss_cold in a fresh clone.
.nodeset v(va)=0.6 v(vb)=0.6 v(xiconst.qb)=0.5 v(xota.x)=0.7 v(xota.z)=0.7

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(va) v(vb) v(xiconst.qb) i(vunit)

* A failed operating point or the resistor-only state leaves no figure, so the row fails.
let regulated = 0
foreach t -40 27 85
  option temp=$t
  op
  let ok = (abs(v(va) - v(vb)) lt 5e-3) * (v(va) gt 0.3)
  let regulated = regulated + ok
  set unit_$t = "$&i(vunit)"
  let dvbe = (v(va) - v(xiconst.qb)) * 1e3
  set dvbe_$t = "$&dvbe"
end
if regulated = 3
  let cold = abs($unit_-40)
  let room = abs($unit_27)
  let hot = abs($unit_85)
  let tc = (hot - cold) / room / 125 * 1e6
  let unit_ua = room * 1e6
  echo "unit_tc_ppm = $&tc"
  echo "unit_ua = $&unit_ua"
  echo "dvbe_mv = $dvbe_27"
  echo "dvbe_cold_mv = $dvbe_-40"
  echo "dvbe_hot_mv = $dvbe_85"
else
  echo "ERROR: the loop did not regulate at every temperature"
end
.endc
.end
