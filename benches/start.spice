* start from the DC point: held taps for the operating point, then a kick into the ring

* The splitter's first node is held low for the operating point only, so the taps start from
* one state. Left free, it sits at the ring's balance point and Newton often fails on the
* undecided gates behind it. The restorer's latch is held in the state that a low first node
* gives (Q low, QB high): with the extracted restorer or mirror, gmin and source stepping
* still failed at some corners and temperatures while the latch was left to Newton.
.ic v(xdut.xring.s)=0 v(xdut.xrestorer.q)=0 v(xdut.xrestorer.qb)={vdd}

* Round junction-drop starting values for the nodes on the kit's poly resistors. From all
* zeros the first Newton steps drive these resistors' internal nodes far past their
* depletion limit, and the matrix goes singular.
.nodeset v(xdut.xbias.va)=0.6 v(xdut.xbias.vb)=0.6 v(xdut.xbias.xiconst.qb)=0.5
.nodeset v(xdut.xbias.vr)=0.3 v(xdut.xbias.vx)=0.3
.nodeset v(xdut.xbias.xota1.x)=0.7 v(xdut.xbias.xota1.z)=0.7
.nodeset v(xdut.xbias.xota2.x)=0.7 v(xdut.xbias.xota2.z)=0.7

* Settling after the kick (runs of 6 us, extracted mirror and restorer): in the low range the
* period ending 2.45 us after the start is within 40 ppm of the final one at tt, 2.7 V, 27 C,
* and the one ending at 2.53 us within 73 ppm at ss, 2.7 V, -40 C (0.86 MHz). In the high range
* the period is within 600 ppm after 0.75 us at tt, ss_cold and ff_hot, then drifts in by at
* most 600 ppm (ss_cold) with a time constant of about 1.5 us. So a figure read after tsettle
* is within 0.06% of the settled one. tsettle leaves room for a 0.74 MHz and 2.8 MHz clock, and
* the window holds one whole period wherever the first edge falls (two periods of the slowest
* clock). One period and not six keeps the sign-off near its CPU budget: in these runs the
* period repeats within 10 ppm from one period to the next, and each period holds one set and
* one reset of the restorer's latch, so every figure of the steady benches is there.
* a 1 ns charge pulse into one ring node breaks the DC balance point
Ikick 0 xdut.xring.n1 PULSE(0 2u 10n 1n 1n 1n 1)

.csparam tsettle={2.5u - range*1.5u}
.csparam twindow={2.8u - range*2.05u}
