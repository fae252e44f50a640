port into 50 ohm with a series rlc trap across it
.param fres=2.30g
.param ltrap=60n
vsrc src 0 dc 0 ac 1
rs src port 50
vshort port rfin 0
rload rfin 0 50
rtrap rfin a 20
ltrap a b {ltrap}
ctrap b 0 {1/((6.283185307179586*fres)**2*ltrap)}
erf rfout 0 rfin 0 -3
.control
ac lin 301 2.3g 2.6g
write ac_trap_low.raw v(src) v(port) v(rfin) v(rfout)
alterparam fres=2.45g
reset
ac lin 301 2.3g 2.6g
write ac_trap_inside.raw v(src) v(port) v(rfin) v(rfout)
.endc
.end
