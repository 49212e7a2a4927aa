* model fit: the bias blocks and the mirror with the ring supply held, over temperature and supply
* The model bench (tools/model_bench.py) includes this after the corner's models, the extracted
* cells and .param lines for vdd, range, vring_hold and the control section.
.include cells/kumosc_bias.spice

Vsupply vdd 0 {vdd}
Vrange range 0 {range*vdd}
xbias vdd 0 vg vgc ib_cas kumosc_bias
xmirror vdd 0 vg vgc ib_cas range range_s vring ilim kumosc_mirror

* ring held at a typical VRING; the feed comes out of the cascodes, so it hardly depends on it
Vring vring 0 {vring_hold}

* ILIM into the restorer's limit diode
Vilim ilim ilim_diode 0
xlimit ilim_diode ilim_diode 0 0 sg13_hv_nmos w=2u l=4u ng=1

* one 2u/25u unit on each master's gate, on a copy of the rail, as in the current bench
Ecopy_rail copy_rail 0 vdd 0 1
Ecopy_vg copy_vg 0 vg 0 1
Ecopy_vgc copy_vgc 0 vgc 0 1
Vconstant copy_rail unit_vg 0
Vctat copy_rail unit_vgc 0
xunit_vg copy_vg copy_vg unit_vg unit_vg sg13_hv_pmos w=2u l=25u ng=1
xunit_vgc copy_vgc copy_vgc unit_vgc unit_vgc sg13_hv_pmos w=2u l=25u ng=1

* tolerances come from the configuration ([spice] options)
.options method=gear
