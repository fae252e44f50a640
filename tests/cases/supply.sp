supply and output waveforms drawn as piecewise linear sources
vsup vdd 0 $supply
iload vdd 0 $load
vrf rfout 0 $rfout
.control
tran $step $stop 0 $largest
write $name.raw v(vdd) i(vsup) v(rfout)
.endc
.end
