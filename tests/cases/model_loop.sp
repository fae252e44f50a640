shunt feedback amplifier whose only distortion is in the follower inside the loop
* rfin is the port: an inverting gain of 4 drives the follower, which feeds
* 200 ohm back to rfin, and rfout copies the amplifier output
.param emf=6.325m
.param cubic=${cubic}
vsrc src 0 dc 0 sin(0 {emf} 2.44g)
rsource src port 50
eamp out 0 port 0 -4
bfollower fs 0 v = v(out) + {cubic}*v(out)*v(out)*v(out)
rfeedback fs port 200
ebuffer rfout 0 out 0 1
.option method=gear trtol=1e6
.control
tran 0.5p 35n 0 1p
write ${name}_m40.raw v(src) v(port) v(rfout)
alterparam emf=14.159m
reset
tran 0.5p 35n 0 1p
write ${name}_m33.raw v(src) v(port) v(rfout)
.endc
.end
