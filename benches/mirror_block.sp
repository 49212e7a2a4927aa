* kumosc_mirror block: ring current in both ranges, range ratio and ILIM
.param vdd=3.3
Vsupply vdd 0 {vdd}

* constant master as in iconst: eight 2u/25u diodes fed by the bench sink
xmm1 vg vg vdd vdd sg13_hv_pmos w=2u l=25u ng=1
xmm2 vg vg vdd vdd sg13_hv_pmos w=2u l=25u ng=1
xmm3 vg vg vdd vdd sg13_hv_pmos w=2u l=25u ng=1
xmm4 vg vg vdd vdd sg13_hv_pmos w=2u l=25u ng=1
xmm5 vg vg vdd vdd sg13_hv_pmos w=2u l=25u ng=1
xmm6 vg vg vdd vdd sg13_hv_pmos w=2u l=25u ng=1
xmm7 vg vg vdd vdd sg13_hv_pmos w=2u l=25u ng=1
xmm8 vg vg vdd vdd sg13_hv_pmos w=2u l=25u ng=1
Iconst vg 0 1.04u

* CTAT master as in ctat: ten diodes
xmc1 vgc vgc vdd vdd sg13_hv_pmos w=2u l=25u ng=1
xmc2 vgc vgc vdd vdd sg13_hv_pmos w=2u l=25u ng=1
xmc3 vgc vgc vdd vdd sg13_hv_pmos w=2u l=25u ng=1
xmc4 vgc vgc vdd vdd sg13_hv_pmos w=2u l=25u ng=1
xmc5 vgc vgc vdd vdd sg13_hv_pmos w=2u l=25u ng=1
xmc6 vgc vgc vdd vdd sg13_hv_pmos w=2u l=25u ng=1
xmc7 vgc vgc vdd vdd sg13_hv_pmos w=2u l=25u ng=1
xmc8 vgc vgc vdd vdd sg13_hv_pmos w=2u l=25u ng=1
xmc9 vgc vgc vdd vdd sg13_hv_pmos w=2u l=25u ng=1
xmc10 vgc vgc vdd vdd sg13_hv_pmos w=2u l=25u ng=1
Ictat vgc 0 0.46u

* cascode bias sink, as MO4 in iconst
Icas ib_cas 0 0.1u

* RANGE from a logic output through 1 kohm and 0.5 pF, switched high at 60 us
Vrange rangesrc 0 PWL(0 0 60u 0 60.01u {vdd})
Rrange rangesrc range 1k
Crange range 0 0.5p

* ring held at its running supply, and the restorer's ILIM diode behind a current probe
Vring vring 0 0.6
Vlimit ilim limit 0
xlimit limit limit 0 0 sg13_hv_nmos w=2u l=4u ng=1

xdut vdd 0 vg vgc ib_cas range range_s vring ilim kumosc_mirror

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vring) i(vlimit) v(range_s)
tran 20n 120u

* each range averaged over the last 10 us before the step and before the end
meas tran iring_low avg i(vring) from=50u to=60u
meas tran iring_high avg i(vring) from=110u to=120u
meas tran ilim_low avg i(vlimit) from=50u to=60u
meas tran ilim_high avg i(vlimit) from=110u to=120u
meas tran range_s_end find v(range_s) at=120u

let low = iring_low*1e6
let high = iring_high*1e6
let ratio = iring_high/iring_low
let limit_low = ilim_low*1e6
let limit_high = ilim_high*1e6
let range_s_v = range_s_end
echo "ring_low_ua = $&low"
echo "ring_high_ua = $&high"
echo "range_ratio = $&ratio"
echo "ilim_low_ua = $&limit_low"
echo "ilim_high_ua = $&limit_high"
echo "range_s_v = $&range_s_v"
.endc
.end
