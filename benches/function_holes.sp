* Ludex channel function in hole mode: one mid-range charge in each of the eight ranges
.param holes=1
.include benches/function.spice
.end
