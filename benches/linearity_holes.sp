* Ludex channel linearity in hole mode: charges from 0 to 0.44 pC in the first range
.param holes=1
.include benches/linearity.spice
.end
