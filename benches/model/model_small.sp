hinlna model: ac and noise of the fitted model
.control
pre_osdi ${osdi}
.endc
.include ${fitted}
.include ${root}/benches/port.spice
.include ${root}/benches/load.spice

.param vdd=${vdd}
vsup vdd 0 {vdd}
ndut rfin rfout en ibias vdd 0 hinlna_fitted
vsrc src 0 dc 0 ac 1
ven drive 0 {vdd}
ren drive en 1k

.control
ac lin 301 2.3g 2.6g
write ac.raw v(src) v(port) v(rfin) v(rfout)
noise v(rfout) vsrc lin 1 2.44g 2.44g
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
