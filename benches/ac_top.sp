hinlna ac on the macro drawn and extracted whole: gain and input match across the band
* signoff puts the extracted macro in place of hinlna_top; the leaves' netlists come with it
.include ../build/spice/hinlna_top.spice
.include port.spice
.include load.spice

vsup vdd 0 {vdd}
xdut rfin rfout en ibias vdd 0 hinlna_top
vsrc src 0 dc 0 ac 1
ven drive 0 {vdd}
ren drive en 1k

.control
ac lin 301 2.3g 2.6g
write ac.raw v(src) v(port) v(rfin) v(rfout)
.endc
.end
