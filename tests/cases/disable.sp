synthetic record of a falling enable edge at 1 us
vsup vdd 0 dc 1.8
iload vdd 0 ${load}
xdut hinlna_like
.subckt hinlna_like
xopen hinlna_open_like
.ends
.subckt hinlna_open_like
vvbp vbp 0 ${vbp}
.ends
.control
tran 10n 5u 0 10n
write ${name}.raw i(vsup) v(xdut.xopen.vbp)
.endc
.end
