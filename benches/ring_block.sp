* kumosc_ring at 0.9 uA with the restorer as its load: ring frequency and ring supply
.param vdd=3.3

Vdd vdd 0 {vdd}

* ring current from an ideal source, with the mirror's 2 pF decoupling on VRING
Iring 0 vring 0.9u
Xdecap vring 0 cap_cmim w=36u l=36u m=1

* low range: RANGE_S held at 0 V through the range driver's output resistance
Vrange rangesrc 0 0
Rrange rangesrc range_s 10k

xring vring 0 range_s tap tapb kumosc_ring

* the restorer on TAP and TAPB from its schematic, its ILIM fed as the mirror does
.include build/schematic/kumosc_restorer.spice
Iilim 0 ilim 0.13u
xrestorer vdd 0 tap tapb ilim clk kumosc_restorer
Cload clk 0 50f

* A ring node is held low for the operating point only, so the ring starts decided and running,
* and the restorer latch is held in the state that follows from it (see benches/start.spice).
* From its balanced DC point the operating point failed at ss_cold (gmin and source stepping and
* the transient fallback all stopped).
.ic v(xring.n4)=0 v(xrestorer.q)=0 v(xrestorer.qb)={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vring) v(tap)
tran 2n 20u 4u
meas tran vring avg v(vring) from=5u to=20u
let vh = vring / 2
meas tran t1 when v(tap)=$&vh rise=1 td=5u
meas tran t11 when v(tap)=$&vh rise=11 td=5u
let freq = 10 / (t11 - t1) / 1e6
echo "vring_v = $&vring"
echo "freq_mhz = $&freq"
.endc
.end
