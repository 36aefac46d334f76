* Ludex channel after an over-range hole charge: 20 pC, an empty slot, then 0.25 pC
.param holes=1
.include benches/overrange.spice
.end
