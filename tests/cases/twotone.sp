two tones through a memoryless cubic
.param flow=2.43g
.param fhigh=2.45g
.param emf=10.024m
.param a1=5
.param a3=-166.67
.param spur_low=0
.param spur_high=0
vlow src mid dc 0 sin(0 {emf} {flow})
vhigh mid 0 dc 0 sin(0 {emf} {fhigh})
vspurlow sl 0 dc 0 sin(0 {spur_low} 2.41g)
vspurhigh sh 0 dc 0 sin(0 {spur_high} 2.47g)
brf rfout 0 v = {a1}*v(src) + {a3}*v(src)*v(src)*v(src) + v(sl) + v(sh)
.control
tran 1p 105n 0 1p
write twotone_cubic.raw v(src) v(rfout)
alterparam fhigh=2.4500000300g
reset
tran 1p 105n 0 1p
write twotone_off_bin.raw v(src) v(rfout)
alterparam fhigh=2.45g
alterparam a3=0
alterparam spur_low=2m
alterparam spur_high=0.5m
reset
tran 1p 105n 0 1p
write twotone_spur_low.raw v(src) v(rfout)
alterparam spur_low=0.5m
alterparam spur_high=2m
reset
tran 1p 105n 0 1p
write twotone_spur_high.raw v(src) v(rfout)
.endc
.end
