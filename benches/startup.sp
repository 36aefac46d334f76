* Ludex start-up from cold supplies: three slots after rst_n is released at its stated minimum
.param holes=0 first_charge=0 first_code=0
.include benches/startup.spice
.end
