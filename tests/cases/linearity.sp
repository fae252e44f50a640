single tones through a memoryless cubic and a linear rc stand-in
.param emf=0.6325m
.param a1=5
.param a3=-166.67
vsrc src 0 dc 0 sin(0 {emf} 2.44g)
rs src port 50
rload port 0 50
brf rfout 0 v = {a1}*v(src) + {a3}*v(src)*v(src)*v(src)
rlsource src lport 50
clcouple lport lrfin 10p
rlin lrfin 0 100
clin lrfin 0 0.5p
rldiv lrfin lrfout 200
cldiv lrfout 0 0.3p
.option method=gear trtol=1e6
.control
tran 0.5p 35n 0 1p
write linearity_m60.raw v(src) v(port) v(rfout) v(lrfout)
alterparam emf=10.024m
reset
tran 0.5p 35n 0 1p
write linearity_m36.raw v(src) v(port) v(rfout) v(lrfout)
alterparam emf=20m
reset
tran 0.5p 35n 0 1p
write linearity_m30.raw v(src) v(port) v(rfout) v(lrfout)
alterparam emf=6.325m
reset
tran 0.5p 35n 0 2p
write linearity_coarse_m40.raw v(src) v(port) v(rfout) v(lrfout)
alterparam a3=0
alterparam emf=0.6325m
reset
tran 0.5p 35n 0 1p
write linear_m60.raw v(src) v(port) v(rfout) v(lrfout)
alterparam emf=20m
reset
tran 0.5p 35n 0 1p
write linear_m30.raw v(src) v(port) v(rfout) v(lrfout)
.endc
.end
