hinlna twotone: two -36 dbm tones at 2.430 and 2.450 ghz for the input intercept
.include ../spice/hinlna.spice
.include port.spice
.include load.spice

* 10.024 mv of emf per tone is -36 dbm available from 50 ohm
vsup vdd 0 {vdd}
xdut rfin rfout en ibias vdd 0 hinlna
vlow src mid dc 0 sin(0 10.024m 2.43g)
vhigh mid 0 dc 0 sin(0 10.024m 2.45g)
ven drive 0 {vdd}
ren drive en 1k

.option method=gear

* 20 ns to settle, then one 100 ns frame for a coherent fft of every product
.control
tran 0.5p 120n 0 1p
write twotone.raw v(src) v(rfout)
.endc
.end
