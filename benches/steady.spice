* steady operation: fixed supply, started from the DC point
.include benches/fixture.spice
.include benches/start.spice
Vsupply vsrc 0 {vdd}
