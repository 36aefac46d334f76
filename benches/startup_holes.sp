* Ludex start-up from cold supplies in hole mode: a charge above threshold in the first slot
.param holes=1 first_charge=0.6 first_code=1
.include benches/startup.spice
.end
