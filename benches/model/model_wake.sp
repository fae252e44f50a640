hinlna model: enable edge at 100 ns on the fitted model
.control
pre_osdi ${osdi}
.endc
.include ${fitted}
.include ${root}/benches/port.spice
.include ${root}/benches/load.spice

.param vdd=${vdd}
vsup vdd 0 {vdd}
ndut rfin rfout en ibias vdd 0 hinlna_fitted
vsrc src 0 dc 0
ven drive 0 pwl(0 0 100n 0 100.2n {vdd})
ren drive en 1k

.option method=gear

.control
tran 0.5n 2u 0 1n
write wake.raw v(vdd) i(vsup) v(rfout)
.endc
.end
