hinlna settled: supply current at the operating point and at the end of two wake runs
.include ../spice/hinlna.spice
.include port.spice
.include load.spice

vsup vdd 0 {vdd}
xdut rfin rfout en ibias vdd 0 hinlna
vsrc src 0 dc 0
* the dc value holds en high for the operating point, the pwl edge drives the wake runs
ven drive 0 dc {vdd} pwl(0 0 100n 0 100.2n {vdd})
ren drive en 1k

.option method=gear

.control
op
let operating = -i(vsup)
tran 0.5n 2u 0 1n
meas tran fine avg i(vsup) from=1.8u to=1.98u
reset
tran 0.5n 2u 0 10n
meas tran coarse avg i(vsup) from=1.8u to=1.98u
let fine_ma = -1e3 * tran1.fine
let coarse_ma = -1e3 * coarse
let operating_ma = 1e3 * op1.operating
let step_spread_pct = 100 * abs(fine_ma - coarse_ma) / fine_ma
let op_difference_pct = 100 * abs(fine_ma - operating_ma) / operating_ma
print fine_ma coarse_ma operating_ma step_spread_pct op_difference_pct
.endc
.end
