Replica mirror on unit fingers
==============================

The replica's current ratio was drawn from unit elements: MND and M1R as one-finger islands of 1 um at L = 0.5 um, interleaved with a common centroid, and R1R as ten res_high_po units of the size of the core's R1 units (1.41 um by 10.88 um).

Cause
-----

The earlier schematic mirrored MND, one 2 um finger, into M1R, three 5 um fingers, for a nominal 7.5 times. The kit's model gives a wider finger more current per um, so M1R carried 84.6 uA at ss_hot, 8.4 times the reference, and the design's 3 mA in M1 rested on that width term. With 2 and 15 equal units the ratio fell to 7.4, M1 to 2.7 mA at tt, and S11 at ss_hot to -7.73 dB on the main configuration's schematic bias. Drawn, each M1R unit carries 3.6% less than an MND unit (4.87 against 5.05 uA at ss_hot), because M1R's drain sits at 0.41 V against MND's 0.66 V. With 17 units the drawn bias still left S11 at ss_hot at -7.78 dB (``signoff sim signoff/hinlna.toml ac --corner ss_hot``).

Fix
---

M1R has 18 units against MND's 2, with MND on either side of the middle pair. The drawn bias gives S11 of -9.50 dB at ss_hot and MP a margin of 0.059 V at ss_cold (headroom bench), the figures of the design before the change, and the macro draws 5.83 mA at ff_hot. The planted fault replica_two_fingers now keeps twelve of the eighteen units.
