hinlna model fit: single tones at 2.44 ghz on the transistors, -40, -36 and -30 dbm
.include ${header}
.include ${netlist}
.include ${root}/spice/hinlna.spice
.include ${root}/benches/port.spice
.include ${root}/benches/load.spice

* emf amplitude 2 sqrt(2 * 50 ohm * p): 6.325 mv is -40 dbm, 10.024 mv -36 dbm, 20 mv -30 dbm
.param emf=6.325m
vsup vdd 0 {vdd}
xdut rfin rfout en ibias vdd 0 hinlna
vsrc src 0 dc 0 sin(0 {emf} 2.44g)
ven drive 0 {vdd}
ren drive en 1k

* gear at a fixed 1 ps step; the large trtol keeps truncation-error control
* from moving the steps, so every level shares one time grid
.option method=gear trtol=1e6

.control
* channel current of each finger of the follower mf; reset drops the
* saved device currents, so they are saved again before every run
save v(src) v(port) v(rfin) v(rfout) ${saved}
tran 0.5p 35n 0 1p
let follower = ${follower}
write tone_m40.raw v(src) v(port) v(rfin) v(rfout) follower
alterparam emf=10.024m
reset
save v(src) v(port) v(rfin) v(rfout) ${saved}
tran 0.5p 35n 0 1p
let follower = ${follower}
write tone_m36.raw v(src) v(port) v(rfin) v(rfout) follower
alterparam emf=20m
reset
save v(src) v(port) v(rfin) v(rfout) ${saved}
tran 0.5p 35n 0 1p
let follower = ${follower}
write tone_m30.raw v(src) v(port) v(rfin) v(rfout) follower
.endc
.end
