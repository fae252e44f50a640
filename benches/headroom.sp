hinlna headroom: saturation margin of the load mp at the operating point
.include ../spice/hinlna.spice
.include port.spice
.include load.spice

vsup vdd 0 {vdd}
xdut rfin rfout en ibias vdd 0 hinlna
vsrc src 0 dc 0
ven drive 0 {vdd}
ren drive en 1k

* probe of the size of mp in hinlna_core, set afterwards to the bias that mp sees,
* so that the margin reads the same on the schematic and on the extracted core
xprobe pdrain pgate psource psource sky130_fd_pr__pfet_01v8 l=0.15 w=200 nf=40
vpdrain pdrain 0 0
vpgate pgate 0 0
vpsource psource 0 0

.control
op
let source = v(xdut.xopen.vddc)
let gate = v(xdut.xopen.vbp)
let drain = v(xdut.xopen.out)
alter vpsource dc = source
alter vpgate dc = gate
alter vpdrain dc = drain
op
let mp_vsd = v(psource) - v(pdrain)
let mp_vsdsat = abs(@m.xprobe.msky130_fd_pr__pfet_01v8[vdsat])
let mp_margin_v = mp_vsd - mp_vsdsat
print mp_vsd mp_vsdsat mp_margin_v
.endc
.end
