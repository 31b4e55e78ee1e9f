2:1 serialiser weight steps over mismatch seeds
.include seed.spice
.include header.spice
.include cells.spice
.include levels.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS
* 20 ps linear ramps give 12 ps from 20 to 80 percent; both sources cross mid-rail at 100 ps
Vck8 ck8_src 0 pulse(0 {vdd} 90p 20p 20p 42.5p 125p)
Vck8b ck8b_src 0 pulse({vdd} 0 90p 20p 20p 42.5p 125p)

* STAGES, DATA AND CODE LINES
.include instances.spice

.include stop.spice
.end
