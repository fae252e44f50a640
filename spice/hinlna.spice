* macro with the feedback loop open between the follower source (fs) and rf (fbk)
.subckt hinlna_open rfin rfout en ibias vdd vss fs fbk
xpdctl en header pd fc fcb supply vss hinlna_pdctl
xbias ibias vbp vcas pd fc fcb vdda vss hinlna_bias
xcore gate out vbp vcas vddc vssc hinlna_core
xfb out fs fbk rfin vdda vss hinlna_fb
xbuf out rfout vdda vss hinlna_buf

* follower well junctions, sized from the drawn wells of hinlna_fb and hinlna_buf and
* kept here so that the leaves match their layout (magic extracts no pw2dn, and
* ps2dn only under the photodiode marker); magic's well overlap counts again
xdpwfb fs vdda hinlna_pw2dn area=93.65 perim=40.58
xdnwfb vss vdda hinlna_ps2dn area=139.69 perim=48.82
xdpwbuf rfout vdda hinlna_pw2dn area=45.94 perim=27.14
xdnwbuf vss vdda hinlna_ps2dn area=78.13 perim=35.38

* M1's distributed gate resistance, which neither the kit's model nor a
* capacitance-only extraction carries: each 5 um finger of 0.15 um poly
* (48.2 Ohm/sq) is contacted at both ends, so it adds a twelfth of its
* resistance, in series with its two poly contacts (152 Ohm and an mcon of
* 9.3 Ohm each) in parallel; 96 fingers share it, and the m1 gate bars with
* their m3 feeds add about 0.2 Ohm
.param rfinger = {48.2 * 5 / 0.15 / 12 + (152 + 9.3) / 2}
rgate rfin gate {rfinger / 96 + 0.2}

* supply straps of the macro, from the drawn shapes at typical sheet and cut
* resistance (met4 47 and met5 29 mOhm/sq, via2 and via3 3.41 Ohm, via4
* 0.38 Ohm), which a capacitance-only extraction leaves out. vdd: the pin
* strip 5 mOhm and the header's source straps 31 mOhm. The header's drain
* straps 32 mOhm. The core's vdda: 28 um of the 16.8 um met5 strap 48 mOhm,
* 18 via4, 191 via3 and 196 via2 cuts onto MP's source sheet 56 mOhm. The
* core's vss: 384 via2, 385 via3 and 22 via4 cuts off M1's source strap
* 35 mOhm, 14 um of the 12 um met5 sheet 34 mOhm, 30 um down the 16 um met5
* column 54 mOhm and 36 via4 cuts onto the bottom strap 11 mOhm. Wiring
* inside the leaves is not carried
rvdd vdd supply 36m
rheader header vdda 32m
rvddc vdda vddc 104m
rvssc vssc vss 134m

* wiring between the drawn blocks and its coupling, taken from the extracted
* macro less its extracted leaves (python -m meas.wiring), rounded up
cwrfin rfin vss 18f
cwout out vss 8f
cwrfout rfout vss 4f
cwfs fs vss 2f
cwfbk fbk vss 1f
cwvbp vbp vdda 7f
cwvcas vcas vss 5f
cwibias ibias vss 7f
cwpd pd vss 14f
cwfc fc vss 12f
cwfcb fcb vss 7f
cxfcfcb fc fcb 10f
cxfcbpd fcb pd 8f
cxfcpd fc pd 1.5f
cxvbpvcas vbp vcas 2f
cxoutrfin out rfin 0.5f
.ends hinlna_open

.subckt hinlna rfin rfout en ibias vdd vss
xopen rfin rfout en ibias vdd vss fs fs hinlna_open
.ends hinlna
