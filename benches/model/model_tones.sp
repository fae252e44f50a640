hinlna model: single tones at 2.44 ghz, -40, -36 and -30 dbm, and two tones at 2.430 and 2.450 ghz, -30 dbm each
.control
pre_osdi ${osdi}
.endc
.include ${fitted}
.include ${root}/benches/port.spice
.include ${root}/benches/load.spice

* 20 mv of emf per tone is -30 dbm available from 50 ohm
.param vdd=${vdd} emf=6.325m low=0 high=0
vsup vdd 0 {vdd}
ndut rfin rfout en ibias vdd 0 hinlna_fitted
vsingle src mid dc 0 sin(0 {emf} 2.44g)
vlow mid low dc 0 sin(0 {low} 2.43g)
vhigh low 0 dc 0 sin(0 {high} 2.45g)
ven drive 0 {vdd}
ren drive en 1k

.option method=gear trtol=1e6

.control
tran 0.5p 35n 0 1p
write tone_m40.raw v(src) v(port) v(rfin) v(rfout)
alterparam emf=10.024m
reset
tran 0.5p 35n 0 1p
write tone_m36.raw v(src) v(port) v(rfin) v(rfout)
alterparam emf=20m
reset
tran 0.5p 35n 0 1p
write tone_m30.raw v(src) v(port) v(rfin) v(rfout)

* 20 ns to settle, then one 100 ns frame in which every tone and product falls on a bin
alterparam emf=0
alterparam low=20m
alterparam high=20m
reset
tran 0.5p 120n 0 1p
write twotone.raw v(src) v(rfout)
.endc
.end
