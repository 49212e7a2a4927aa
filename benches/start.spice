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

* Settling after the kick (runs of 8 us in the low range and 2 us in the high range, extracted
* mirror, ring and restorer, at tt, ss_cold and ff_hot): every period that starts after
* tsettle is within 0.03% of the last period of the run. The window holds one whole period
* between like edges of either kind wherever the first edge falls, one and a half periods of
* a 0.8 MHz clock in the low range and of a 2.8 MHz clock in the high range. One period and
* not six keeps the sign-off near its CPU budget: the period repeats within 10 ppm from one
* period to the next, and each period holds one set and one reset of the restorer's latch, so
* every figure of the steady benches is there.
* a 1 ns charge pulse into one ring node breaks the DC balance point
Ikick 0 xdut.xring.n1 PULSE(0 2u 10n 1n 1n 1n 1)

.csparam tsettle={1.5u - range*0.5u}
.csparam twindow={1.9u - range*1.35u}
