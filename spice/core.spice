.include spice/pump.spice
.include spice/discriminator.spice

.subckt core in pre vthr trim0 trim1 trim2 holes comp p0 p1 p2 p3 p4 p5 p6 vph vpl bn vdd vss
x1 in p0 p1 p2 p3 p4 p5 p6 vph vpl vdd vss pump
x2 pre vthr trim0 trim1 trim2 holes comp bn vdd vss discriminator
.ends core
