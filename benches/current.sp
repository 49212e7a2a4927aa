* kumosc supply current over whole CLK periods, and the CTAT share of the ring feed
.param vdd=3.3 range=0
.csparam vsupply={vdd}
.include benches/steady.spice

* one copy of a master unit of each kind, at its master's VSG and VSD, fed from a supply of
* its own so that idd leaves it out; drawn blocks keep no device names to probe
Vcopy vcopy 0 {vdd}
Eheldg heldg 0 xdut.vg 0 1
Eheldc heldc 0 xdut.vgc 0 1
Vcopyg heldg copyg 0
Vcopyc heldc copyc 0
xcopyg copyg xdut.vg vcopy vcopy sg13_hv_pmos w=2u l=25u ng=1
xcopyc copyc xdut.vgc vcopy vcopy sg13_hv_pmos w=2u l=25u ng=1

.control
set num_threads=1
save v(clk) i(vsupply)
save i(vcopyg) i(vcopyc)
let tstop = tsettle + twindow
tran 2n $&tstop

* CTAT share at the operating point, the first sample of the run
* The share comes from the copies of one master unit of each kind and the mirror's unit
* counts: 5 constant and 4 CTAT output units per group, the constant master in 8 units and
* the CTAT master in 10.
let constant = 5 * abs(i(vcopyg)[0])
let ctat = 4 * abs(i(vcopyc)[0])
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
