follower current of 0.5 ma with a 0.2 ma swing at 2.44 ghz, after 10 ns of a larger one
vsrc src 0 dc 0 sin(0 1 2.44g)
rload src 0 1k
vgate gate 0 pwl(0 1 9n 1 9.001n 0)
.control
tran 1p 35n 0 1p
let follower = 5e-4 + 2e-4 * v(src) + 3e-4 * v(src) * v(gate)
write follower.raw v(src) follower
let follower = -5e-4 + 2e-4 * v(src)
write reversed.raw v(src) follower
.endc
.end
