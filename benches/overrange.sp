* Ludex channel after an over-range charge: 20 pC, an empty slot, then 0.25 pC
.param holes=0
.include benches/overrange.spice
.end
