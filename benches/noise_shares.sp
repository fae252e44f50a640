hinlna noise shares: each device's share of the noise factor at 2.44 ghz
.include ../spice/hinlna.spice
.include port.spice
.include load.spice

vsup vdd 0 {vdd}
xdut rfin rfout en ibias vdd 0 hinlna
vsrc src 0 dc 0 ac 1
ven drive 0 {vdd}
ren drive en 1k

.control
noise v(rfout) vsrc lin 1 2.44g 2.44g 1
setplot noise1
write noise_shares.raw
.endc
.end
