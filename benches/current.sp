* kumosc supply current over whole CLK periods, and the CTAT share of the ring feed
.param vdd=3.3 range=0
.csparam vsupply={vdd}
.include benches/steady.spice

* one 2u/25u unit of each master, copied outside the circuit
* Extracted devices have no schematic names, so each master's gate is buffered onto a diode
* of the bench's own, fed from a copy of the rail so that the supply current is untouched.
Ecopy_rail copy_rail 0 vdd 0 1
Ecopy_vg copy_vg 0 xdut.vg 0 1
Ecopy_vgc copy_vgc 0 xdut.vgc 0 1
Vconstant copy_rail unit_vg 0
Vctat copy_rail unit_vgc 0
xunit_vg copy_vg copy_vg unit_vg unit_vg sg13_hv_pmos w=2u l=25u ng=1
xunit_vgc copy_vgc copy_vgc unit_vgc unit_vgc sg13_hv_pmos w=2u l=25u ng=1

.control
set num_threads=1
save v(clk) i(vsupply) i(vconstant) i(vctat)
let tstop = tsettle + twindow
tran 2n $&tstop

* CTAT share at the operating point, the first sample of the run
* The mirror is drawn, so the share comes from one master unit of each kind and the mirror's
* unit counts: 5 constant and 4 CTAT output units per group.
let constant = 5 * abs(i(vconstant)[0])
let ctat = 4 * abs(i(vctat)[0])
let share = ctat/(constant + ctat)
echo "ctat_share = $&share"

* supply current
let half = vsupply/2
meas tran tfirst when v(clk)=half cross=1 from=$&tsettle
meas tran tlast when v(clk)=half cross=3 from=$&tsettle
meas tran isupply avg i(vsupply) from=$&tfirst to=$&tlast
let idd = -isupply*1e6
echo "idd_ua = $&idd"
.endc
.end
