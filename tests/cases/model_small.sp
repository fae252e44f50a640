ideal macro of known small-signal parameters on the bench of the model fit
.temp 27
.param vdd=1.8

* 50 ohm port, 10 pf coupling and 200 ff pad
rsource src port 50 noisy=0
ccouple port rfin 10p
cpad rfin 0 200f

* mixer input and bias reference
cmixer rfout 0 150f
rmixer rfout 0 2k noisy=0
vref ref 0 {vdd}
iref ref ibias 10u
rref ref ibias 10meg
cref ref ibias 1p

.subckt ideal rfin rfout en ibias vdd vss
* input: series resistance, then an inductance with an optional tank capacitor
rinput rfin series ${input_resistance} noisy=0
linput series inner ${input_inductance}
ctank series inner ${tank_capacitance}
vinput inner vss dc ${input_bias}

* the sense node draws no current, so rnoise's open-circuit thermal noise
* adds to the controlling voltage and leaves rfin alone
rnoise rfin sense ${noise_resistance}

* gain and one pole at 1/(2 pi 1k cpole), and a buffered second pole
egain amplified vss sense inner {${polarity}*${gain}}
rpole amplified pole 1k noisy=0
cpole pole vss {1/(2*3.141592653589793*1000*${pole_frequency})}
esecond buffered vss pole vss 1
rsecond buffered second 1k noisy=0
csecond second vss {1/(2*3.141592653589793*1000*${second_pole})}

* output level plus the poles' signal, fed from vdd through the output conductance
vlevel level vss dc ${output_bias}
ebuffer open level second vss 1
goutput vdd rfout open rfout ${output_conductance}
coutput rfout vss ${output_capacitance}

* supply and bias
isupply vdd vss dc ${quiescent_current}
rbias ibias vss ${ibias_resistance} noisy=0
.ends

* zero-volt meters give the macro's own pin currents
vsup vdd 0 {vdd}
xdut pin pout en pbias vdd 0 ideal
vinmeter rfin pin 0
voutmeter pout rfout 0
vbiasmeter ibias pbias 0
vsrc src 0 dc 0 ac 1
iinject 0 rfout dc 0 ac 0
ven drive 0 {vdd}
ren drive en 1k

.control
op
write op.raw v(rfin) v(rfout) v(ibias) i(vsup) i(voutmeter) i(vbiasmeter)
ac lin 301 2.3g 2.6g
write ac.raw v(src) v(port) v(rfin) v(rfout) i(vinmeter) i(voutmeter)

* 1 a into rfout with the source quiet
alter vsrc acmag=0
alter iinject acmag=1
ac lin 1 2.44g 2.44g
write output.raw v(rfout) i(voutmeter)
alter vsrc acmag=1
alter iinject acmag=0

noise v(rfout) vsrc lin 1 2.44g 2.44g
write noise.raw inoise_spectrum onoise_spectrum

set sqrnoise
noise v(rfout) vsrc lin 1 2.44g 2.44g
write noise_squared.raw inoise_spectrum onoise_spectrum
.endc
.end
