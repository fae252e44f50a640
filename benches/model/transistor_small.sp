hinlna model fit: operating point, ac, output admittance and noise of the transistors
.include ${header}
.include ${netlist}
.include ${root}/spice/hinlna.spice
.include ${root}/benches/port.spice
.include ${root}/benches/load.spice

* zero-volt meters give the macro's own pin currents
vsup vdd 0 {vdd}
xdut pin pout en pbias vdd 0 hinlna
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
.endc
.end
