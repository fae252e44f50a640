hinlna linearity: single tones at 2.44 ghz against a -60 dbm run on the same time grid
.include ../spice/hinlna.spice
.include port.spice
.include load.spice

* emf amplitude 2 sqrt(2 * 50 ohm * p): 0.6325 mv is -60 dbm available
.param emf=0.6325m
vsup vdd 0 {vdd}
xdut rfin rfout en ibias vdd 0 hinlna
vsrc src 0 dc 0 sin(0 {emf} 2.44g)
ven drive 0 {vdd}
ren drive en 1k

* linear stand-in on its own port from the same emf, for the floor
rlsource src lport 50 noisy=0
clcouple lport lrfin 10p
rlin lrfin 0 100
clin lrfin 0 0.5p
rldiv lrfin lrfout 200
cldiv lrfout 0 0.3p

* gear at a fixed 1 ps step as in the tone bench; the large trtol keeps
* truncation-error control from moving the steps, so every level shares one grid
.option method=gear trtol=1e6

.control
tran 0.5p 35n 0 1p
write linearity_m60.raw v(src) v(port) v(rfout) v(lrfout)
alterparam emf=6.325m
reset
tran 0.5p 35n 0 1p
write linearity_m40.raw v(src) v(port) v(rfout) v(lrfout)
alterparam emf=10.024m
reset
tran 0.5p 35n 0 1p
write linearity_m36.raw v(src) v(port) v(rfout) v(lrfout)
alterparam emf=14.159m
reset
tran 0.5p 35n 0 1p
write linearity_m33.raw v(src) v(port) v(rfout) v(lrfout)
alterparam emf=20m
reset
tran 0.5p 35n 0 1p
write linearity_m30.raw v(src) v(port) v(rfout) v(lrfout)
.endc
.end
