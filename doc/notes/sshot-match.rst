Input match at ss_hot
=====================

The first cut read S11 of -5.15 dB at ss_hot (pin impedance 145 - 45j Ohm at 2.44 GHz), because the pole at ``out`` (259 Ohm and 284 fF, near 2.2 GHz) left little real loop gain there. The loop gain at 2.44 GHz was 0.45 at -119 degrees, against 0.70 at -112 degrees at tt.

Capacitance at ``out`` and at the follower source ``fs`` sets the match. The first schematic modelled each follower's well junction at 600 and 800 um2, where the drawn wells of MF and MB are 94 and 46 um2, and that estimate alone was worth 3.6 dB of S11 at ss_hot. The second cut also narrows MB from 150 to 50 um (its gate is the largest load at ``out`` after MP) and shortens RF from 2.2 to 1.8 um. A wider, lower-resistance load (see headroom.rst) works against it, and so does every femtofarad of wiring at ``out``.

On the schematic with the drawn well sizes, the ac bench at ss_hot reads -9.93 dB. With hinlna_fb and hinlna_buf extracted it reads -8.97 dB, mostly from 43 fF at ``fs`` (the interleaved source and drain stripes of MF against ``vdda``, and the p-well overlap that Magic counts beside the diode).
