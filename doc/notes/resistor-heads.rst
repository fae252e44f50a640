Resistors built from segments
=============================

Cause
-----

Long res_high_po resistors in the bias and enable blocks are drawn as segments. The kit's model gives each segment its own head resistance, so the one-shot resistor RD, ten segments of 15 um, reads 159 kOhm at tt against 150 kOhm for one 150 um device, and the one-shot pulse is about 6% longer. LVS compares length, not resistance, so it passes. Magic extracts a two-leg snake of 12 um legs as L = 24.99 um and a four-leg snake as 24.57 um, and LVS refuses both. A via painted over a snake head's poly contact breaks the resistor.

Fix
---

RFN is drawn straight. The eight-leg RC extracts as 99.73 um and matches. The heads of snakes are reached on li beyond the contact. RD stays in ten segments, and the wake-up row holds with the longer pulse (0.17 us at tt, 0.19 us at ss_hot and 0.14 us at ff_cold with the enable block extracted, ``signoff run signoff/hinlna_pdctl.toml``). The ten units of R1R are equal to each other and to the core's R1 units, so their ratio is not changed by the heads.
