feedback resistor, sink and a bias resistor found by their nets
.temp 16.85
.subckt hinlna_fb out fs fbk rfin vdda vss
rfeedback fbk rfin 100
rsink fs vss 1k
rdummy vss vss 1k
.ends
.subckt hinlna_bias ibias vss
rreference ibias vss 10k
.ends
vsrc src 0 dc 0 ac 1
rsource src rfin 50 noisy=0
xfb 0 fs fs rfin 0 0 hinlna_fb
xbias rfin 0 hinlna_bias
.control
noise v(fs) vsrc lin 1 2.44g 2.44g 1
setplot noise1
write roles.raw
.endc
.end
