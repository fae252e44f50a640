* the macro as drawn: the five leaves, with fs and fbk joined over the follower
.subckt hinlna_top rfin rfout en ibias vdd vss
xpdctl en vdda pd fc fcb vdd vss hinlna_pdctl
xbias ibias vbp vcas pd fc fcb vdda vss hinlna_bias
xcore rfin out vbp vcas vdda vss hinlna_core
xfb out fs fs rfin vdda vss hinlna_fb
xbuf out rfout vdda vss hinlna_buf
.ends hinlna_top
