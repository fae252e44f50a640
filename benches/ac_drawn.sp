hinlna ac with one block drawn: gain and input match across the band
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
vsrc src 0 dc 0 ac 1
ven drive 0 {vdd}
ren drive en 1k

.control
ac lin 301 2.3g 2.6g
write ac.raw v(src) v(port) v(rfin) v(rfout)
.endc
.end
