* Ludex channel power in hole mode over one slot with three quanta pumped
.param holes=1
.include benches/power.spice
.end
