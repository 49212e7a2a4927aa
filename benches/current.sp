* kumosc supply current over whole CLK periods, and the CTAT share of the ring feed
.param vdd=3.3 range=0
.csparam vsupply={vdd}
.include benches/steady.spice

.control
set num_threads=1
save v(clk) i(vsupply)
save @n.xdut.xmirror.xmkl.nsg13_hv_pmos[ids] @n.xdut.xmirror.xmtl.nsg13_hv_pmos[ids]
save @n.xdut.xmirror.xmkh.nsg13_hv_pmos[ids] @n.xdut.xmirror.xmth.nsg13_hv_pmos[ids]
let tstop = tsettle + twindow
tran 2n $&tstop

* CTAT share at the operating point, the first sample of the run
* The units of the range that is off sit at zero VSD behind their open cascode, so
* summing every unit of a kind gives the share in either range.
let constant = @n.xdut.xmirror.xmkl.nsg13_hv_pmos[ids][0] + @n.xdut.xmirror.xmkh.nsg13_hv_pmos[ids][0]
let ctat = @n.xdut.xmirror.xmtl.nsg13_hv_pmos[ids][0] + @n.xdut.xmirror.xmth.nsg13_hv_pmos[ids][0]
let share = ctat/(constant + ctat)
echo "ctat_share = $&share"

* supply current
let half = vsupply/2
meas tran tfirst when v(clk)=half rise=1 from=$&tsettle
meas tran tlast when v(clk)=half rise=6 from=$&tsettle
meas tran isupply avg i(vsupply) from=$&tfirst to=$&tlast
let idd = -isupply*1e6
echo "idd_ua = $&idd"
.endc
.end
