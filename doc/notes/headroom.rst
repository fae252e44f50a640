Load headroom at the slow corners
=================================

The plan took each gate-source drop as 0.62 V at ss_cold. On the kit's LVT models M1 needs 0.72 V and the follower 0.70 V there, so ``out`` sits near 1.42 V, and with ``vdda`` at 1.60 V the load MP of the first cut (120 um at L = 0.18 um) kept 0.19 V against a saturation voltage of 0.23 V. MP was in triode at ss_cold (Vds - Vdsat = -0.048 V) and at the edge at ss_hot, and its output conductance cut the loop gain at low frequency from 45 to 19.

Every lever that helps the match or the follower's linearity raises ``out``, so the margin is now an own row (``mp_headroom``, at least +0.05 V at ss_cold), read by the ``headroom`` bench. The bench sets a probe of MP's size to the gate, source and drain voltages that MP sees, so the figure holds the same on the schematic and on the extracted core.

The fix combines four changes, each a few tens of millivolts:

.. list-table::
   :header-rows: 1

   * - change
     - effect at ss_cold
   * - MP 240 um at L = 0.15 um in 48 fingers, and the replica diode MPD scaled with it
     - Vdsat from 0.23 V to 0.14 V
   * - R1 11 um instead of 12 um, so it carries more of M1's current and MP less
     - MP 0.96 mA instead of 1.19 mA
   * - header MH 3200 um instead of 1600 um, still at L = 0.25 um
     - about 9 mV less drop
   * - MF 120 um instead of 100 um
     - about 7 mV less on ``out``

The ``headroom`` bench reads +0.073 V at ss_cold on the schematic. The wider load costs capacitance at ``out`` and gain, so NF at tt rose from 4.99 dB to 5.33 dB (see noise-hot.rst). At L = 0.15 um MP follows the replica less closely, and M1 carries 4.0 mA at ff_hot.
