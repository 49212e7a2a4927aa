* kumosc supply current over whole CLK periods, and the CTAT share of the ring feed
.param vdd=3.3 range=0
.csparam vsupply={vdd}
.include benches/steady.spice

.control
set num_threads=1
save v(clk) i(vsupply)
save @n.xdut.xbias.xiconst.xmm1.nsg13_hv_pmos[ids] @n.xdut.xbias.xctat.xmc1.nsg13_hv_pmos[ids]
let tstop = tsettle + twindow
tran 2n $&tstop

* CTAT share at the operating point, the first sample of the run
* The mirror is drawn and its extracted devices have no schematic names, so the share comes
* from one master unit of each kind and the mirror's unit counts: 5 constant and 4 CTAT
* output units per group, the constant master in 8 units and the CTAT master in 10.
let constant = 5 * @n.xdut.xbias.xiconst.xmm1.nsg13_hv_pmos[ids][0]
let ctat = 4 * @n.xdut.xbias.xctat.xmc1.nsg13_hv_pmos[ids][0]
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
