* Ludex channel baseline: pre - vbase at tick 2 after the preset
.param holes=0
.include benches/baseline.spice
.end
