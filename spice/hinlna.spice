* macro with the feedback loop open between the follower source (fs) and rf (fbk)
.subckt hinlna_open rfin rfout en ibias vdd vss fs fbk
xpdctl en vdda pd fc fcb vdd vss hinlna_pdctl
xbias ibias vbp vcas pd fc fcb vdda vss hinlna_bias
xcore rfin out vbp vcas vdda vss hinlna_core
xfb out fs fbk rfin vdda vss hinlna_fb
xbuf out rfout vdda vss hinlna_buf

* follower well junctions, sized from the drawn wells of hinlna_fb and hinlna_buf and
* kept here so that the leaves match their layout (magic extracts no pw2dn, and
* ps2dn only under the photodiode marker); magic's well overlap counts again
xdpwfb fs vdda hinlna_pw2dn area=93.65 perim=40.58
xdnwfb vss vdda hinlna_ps2dn area=139.69 perim=48.82
xdpwbuf rfout vdda hinlna_pw2dn area=45.94 perim=27.14
xdnwbuf vss vdda hinlna_ps2dn area=78.13 perim=35.38

* wiring between the drawn blocks, never drawn itself: hinlna_fb and hinlna_buf sit
* above the core's out end, so out takes about 40 um of met2, rfin 80 um of met3 and
* rfout 30 um of met2 to the macro edge, near 0.1 fF/um with the vias; fs and fbk lie
* wholly inside the drawn follower, whose extraction holds them
cwrfin rfin vss 10f
cwout out vss 6f
cwrfout rfout vss 5f

* estimated wire loads, bias and control nets
cwvbp vbp vdda 10f
cwvcas vcas vss 10f
cwibias ibias vss 15f
cwpd pd vss 10f
cwfc fc vss 5f
cwfcb fcb vss 5f
.ends hinlna_open

.subckt hinlna rfin rfout en ibias vdd vss
xopen rfin rfout en ibias vdd vss fs fs hinlna_open
.ends hinlna
