* Ludex channel linearity: charges from 0 to 0.44 pC in the first range, read at out
.param holes=0
.include benches/linearity.spice
.end
