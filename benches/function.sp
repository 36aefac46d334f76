* Ludex channel function: one mid-range charge in each of the eight ranges
.param holes=0
.include benches/function.spice
.end
