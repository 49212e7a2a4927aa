* steady operation: fixed supply, started from the DC point
.include benches/fixture.spice
.include benches/start.spice
Vsupply vsrc 0 {vdd}

* The truncation test's charge floor for the steady runs only (ngspice's default is 1e-14 C).
* The ring's and restorer's nodes hold a few 1e-14 C, so the default floor sets the step on
* nodes whose charge is below it. With 3e-14 C the frequency deck took 18 to 25% less CPU time
* in 12-step sweeps (1.5 to 2.38 ns) at tt -40 C low range, ss_cold and ff_hot high range, and
* fs 2.7 V -40 C high range: no run of the 48 stopped, against none of 48 at the default, and
* frequency moved by at most 0.015% and the duty cycle by at most 0.03 points. The start-up,
* supply-step and RANGE-toggle runs keep the default: at 3e-14 C one RANGE toggle stopped with
* "timestep too small" (Design failures, CPU time between two runs of one design).
.options chgtol=3e-14
