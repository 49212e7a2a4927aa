* start from the DC point, with a ring node held for the operating point only

* Ring node n4 is held low for the operating point only, so the ring starts from one decided
* state, with TAP (n1) low and TAPB (n2) high, rather than from its balance point, where the
* restorer's input pair sits undecided and Newton often fails. The restorer is held in the state
* that follows (A high, B low, Q low, QB high): with the extracted restorer or mirror, gmin and
* source stepping still failed at some corners and temperatures while the latch was left to
* Newton, and with A and B left free the keepers held A low against the input pair.
.ic v(xdut.xring.n4)=0 v(xdut.xrestorer.q)=0 v(xdut.xrestorer.qb)={vdd}
.ic v(xdut.xrestorer.a)={vdd} v(xdut.xrestorer.b)=0

* Round junction-drop starting values for the nodes on the kit's poly resistors. From all
* zeros the first Newton steps drive these resistors' internal nodes far past their
* depletion limit, and the matrix goes singular.
.nodeset v(xdut.xbias.va)=0.6 v(xdut.xbias.vb)=0.6 v(xdut.xbias.xiconst.qb)=0.5
.nodeset v(xdut.xbias.vr)=0.3 v(xdut.xbias.vx)=0.3
.nodeset v(xdut.xbias.xota1.x)=0.7 v(xdut.xbias.xota1.z)=0.7
.nodeset v(xdut.xbias.xota2.x)=0.7 v(xdut.xbias.xota2.z)=0.7

* Settling from the DC point (runs of 6 us in the low range and 2.5 us in the high range of the
* top's reduced extraction, at tt 27 C, ss_cold -40 C and ff_hot 85 C, and ss 85 C in the low
* range): only the first period is off, by 0.3 to 3.3%. In the low range every period that starts
* after tsettle is within 0.01% of the last period of the run; in the high range within 0.02%,
* the bias still drifting by 130 ppm at ff_hot, and the duty cycle within 0.01%. The window holds
* one whole period between like edges of either kind wherever the first edge falls, one and a
* half periods of a 0.8 MHz clock in the low range and of a 2.8 MHz clock in the high range. One
* period and not six keeps the sign-off near its CPU budget: the period repeats within 10 ppm
* from one period to the next, and each period holds one set and one reset of the restorer's
* latch, so every figure of the steady benches is there.

.csparam tsettle={1.5u - range*0.8u}
.csparam twindow={1.9u - range*1.35u}
