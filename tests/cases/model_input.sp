verilog-a model with a series input capacitor on the bench port
.control
pre_osdi ${osdi}
.endc
.model hinlna_fitted hinlna input_resistance=${resistance} input_inductance=${inductance}
+ input_capacitance=${capacitance} input_leak_resistance=1k input_bias=0.65 gain=10 cubic=0

vsup vdd 0 1.8
vsrc src 0 dc 0 ac 1
rsource src port 50
ccouple port pin 10p
vinmeter pin rfin 0
ndut rfin rfout en ibias vdd 0 hinlna_fitted
rload rfout 0 2k
ven en 0 1.8
rbias ibias 0 1meg

.control
op
write ${name}_op.raw v(rfin)
ac lin 1 2.44g 2.44g
write ${name}_ac.raw v(rfin) i(vinmeter)
.endc
.end
