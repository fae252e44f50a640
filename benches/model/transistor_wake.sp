hinlna model fit: enable edge at 100 ns on the transistors
.include ${header}
.include ${netlist}
.include ${root}/spice/hinlna.spice
.include ${root}/benches/port.spice
.include ${root}/benches/load.spice

vsup vdd 0 {vdd}
xdut rfin rfout en ibias vdd 0 hinlna
vsrc src 0 dc 0
ven drive 0 pwl(0 0 100n 0 100.2n {vdd})
ren drive en 1k

.option method=gear

.control
tran 0.5n 2u 0 1n
write wake.raw v(vdd) i(vsup) v(rfout)
.endc
.end
