hinlna wake with one block drawn: enable edge at 100 ns to settled supply current and rfout
* every leaf is included, and signoff puts the drawn block's extracted netlist in place of its own
.include ../build/xschem/hinlna_core.spice
.include ../build/xschem/hinlna_fb.spice
.include ../build/xschem/hinlna_buf.spice
.include ../build/xschem/hinlna_bias.spice
.include ../build/xschem/hinlna_pdctl.spice
.include ../spice/hinlna.spice
.include port.spice
.include load.spice

vsup vdd 0 {vdd}
xdut rfin rfout en ibias vdd 0 hinlna
vsrc src 0 dc 0
ven drive 0 pwl(0 0 100n 0 100.2n {vdd})
ren drive en 1k

* trap integration rings from step to step at ss_hot
.option method=gear

.control
tran 0.5n 2u 0 1n
write wake.raw v(vdd) i(vsup) v(rfout)
.endc
.end
