* Ludex front end: firing charge at each of the eight trim codes
.param holes=0
.include benches/trim_dac.spice
.end
