* Ludex front end in hole mode: firing charge at each of the eight trim codes
.param holes=1
.include benches/trim_dac.spice
.end
