* kumosc bias loop stability
.include cells/kumosc_bias.spice

Vsupply vdd 0 {vdd}

* leaf cells as in kumosc_bias, with a probe at each OTA output
xiconst vdd 0 vg va vb vota1 ib_ota1 ib_ota2 ib_ctat ib_cas kumosc_iconst
xota1 vdd 0 va vb out1 ib_ota1 kumosc_ota
xctat vdd 0 vgc vx vr vota2 ib_ctat kumosc_ctat
xota2 vdd 0 vx vr out2 ib_ota2 kumosc_ota

* Middlebrook probes, OTA output on the driver side
Vprobe1 vota1 out1 dc 0 ac 0
Iprobe1 0 vota1 dc 0 ac 0
Vprobe2 vota2 out2 dc 0 ac 0
Iprobe2 0 vota2 dc 0 ac 0

* the real mirror as the load of VG, VGC and IB_CAS; ring and restorer stand-ins
Vrange range 0 0
xmirror vdd 0 vg vgc ib_cas range range_s vring ilim kumosc_mirror
Rring vring 0 650k
xlimit ilim ilim 0 0 sg13_hv_nmos w=2u l=4u ng=1

* tolerances come from the configuration ([spice] options)
.options method=gear

.control
set num_threads=1
op

* the operating point must be the running one, not the resistor-only state
let offset_a = abs(v(va) - v(vb))
let offset_x = abs(v(vx) - v(vr))
let unregulated = (offset_a gt 5e-3) + (offset_x gt 5e-3) + (v(va) lt 0.3)
if unregulated > 0
  echo "ERROR: operating point is not regulated"
end

* every MOS at the operating point, for the OTA margins that the post script reads
show n : vds vdss

* one AC run per injection
alter @vprobe1[acmag] = 1
ac dec 20 1 100meg
alter @vprobe1[acmag] = 0
alter @iprobe1[acmag] = 1
ac dec 20 1 100meg
alter @iprobe1[acmag] = 0
alter @vprobe2[acmag] = 1
ac dec 20 1 100meg
alter @vprobe2[acmag] = 0
alter @iprobe2[acmag] = 1
ac dec 20 1 100meg

* T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv1 = -ac1.v(out1) / ac1.v(vota1)
let ti1 = ac2.i(vprobe1) / (1 - ac2.i(vprobe1))
let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let tv2 = -ac3.v(out2) / ac3.v(vota2)
let ti2 = ac4.i(vprobe2) / (1 - ac4.i(vprobe2))
let t2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let mag1 = db(t1)
let ph1 = cph(t1) * 180 / pi
let mag2 = db(t2)
let ph2 = cph(t2) * 180 / pi

* A failed meas keeps the sentinel, which is caught below.
let fail = -999
foreach loop 1 2
  let fc = fail
  let phc = fail
  let f180 = fail
  let g180 = fail
  meas ac fc when mag$loop = 0 fall = 1
  meas ac phc find ph$loop when mag$loop = 0 fall = 1
  meas ac f180 when ph$loop = -180 fall = 1
  if f180 > 0
    meas ac g180 find mag$loop when ph$loop = -180 fall = 1
  else
    * phase never reaches -180 deg, so take the largest gain above crossover as a bound
    let above = mag$loop * (frequency > fc) - 1000 * (frequency <= fc)
    let g180 = vecmax(above)
  end
  if fc > 0
    let pm$loop = 180 + phc
    let gm$loop = -g180
  else
    let pm$loop = fail
    let gm$loop = fail
  end
end

if pm1 > -999
  echo "pm_constant_deg = $&pm1"
  echo "gm_constant_db = $&gm1"
else
  echo "ERROR: constant loop gain never crosses 0 dB"
end
if pm2 > -999
  echo "pm_ctat_deg = $&pm2"
  echo "gm_ctat_db = $&gm2"
else
  echo "ERROR: CTAT loop gain never crosses 0 dB"
end
.endc

.end
