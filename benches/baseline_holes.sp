* Ludex channel baseline in hole mode: pre - vbase at tick 2 after the preset
.param holes=1
.include benches/baseline.spice
.end
