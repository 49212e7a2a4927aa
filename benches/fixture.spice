* kumosc testbench fixture: RANGE driver, 50 fF load, rail resistance
.include cells/kumosc.spice

* rail and its decoupling
* The rail is stiff (1 mohm). With 2 ohm, Newton diverged in many runs at restorer edges.
Rsupply vsrc vdd 1m
Cdecap vdd 0 100p

* RANGE from a logic output on the same rail: 1 kohm and 0.5 pF of pin and wire
Erange rangesrc 0 vsrc 0 {range}
Rrange rangesrc range 1k
Crange range 0 0.5p

Cload clk 0 50f
xdut vdd 0 range clk kumosc

* tolerances come from the configuration ([spice] options)
.options method=gear
