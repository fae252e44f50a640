hinlna disable: falling enable edge at 100 ns from the settled active state
.include ../spice/hinlna.spice
.include port.spice
.include load.spice

vsup vdd 0 {vdd}
xdut rfin rfout en ibias vdd 0 hinlna
vsrc src 0 dc 0
* the operating point starts the run with en high, so the macro is settled at the edge
ven drive 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
ren drive en 1k

* trap integration rings from step to step at ss_hot
.option method=gear

.control
tran 0.5n 1.5u 0 1n
write disable.raw i(vsup) v(xdut.xopen.vbp) v(xdut.xopen.vdda)
.endc
.end
