* Ludex channel power over one slot with three quanta pumped
.param holes=0
.include benches/power.spice
.end
