IIP3 attempt 3: current moved from the buffer to the follower
=============================================================

Current was moved from the buffer to the follower at constant density: MF 180 um on RS 14.24 um (0.74 mA), MB 35 um on RSB 26.83 um (0.63 mA), for 1.37 mA in both against 1.40 mA.

Runs
----

The change was made on the schematic of the design as drawn (MF 120 um on RS 22 um, MB 50 um on RSB 14.6 um). The follower's well junctions in ``spice/hinlna.spice`` were resized for the changed well, and each figure comes from one run of the project's benches.

.. list-table::
   :header-rows: 1

   * - command
     - corner
     - figure
     - before
     - with the change
   * - ``signoff sim benches/linearity.toml linearity --corner tt``
     - tt
     - IIP3 from single tones, -40 to -30 dBm (dBm)
     - -14.35 to -14.54
     - -12.68 to -12.84
   * - ``signoff sim benches/linearity.toml twotone --corner tt``
     - tt
     - IIP3 from two tones (dBm)
     - -14.61
     - -12.89
   * - ``signoff sim signoff/hinlna.toml ac --corner tt``
     - tt
     - gain (dB)
     - 15.14
     - 14.66
   * - ``signoff sim signoff/hinlna.toml ac --corner tt``
     - tt
     - S11 (dB)
     - -23.49
     - -16.72
   * - ``signoff sim signoff/hinlna.toml ac --corner ss_hot``
     - ss_hot
     - gain (dB)
     - 14.26
     - 13.64
   * - ``signoff sim signoff/hinlna.toml ac --corner ss_hot``
     - ss_hot
     - S11 (dB)
     - -13.54
     - -13.46
   * - ``signoff sim signoff/hinlna.toml headroom --corner ss_cold``
     - ss_cold
     - MP margin (V)
     - 0.064
     - 0.064

Why it was not kept
-------------------

MP's margin and every small-signal row at tt and ss_hot hold, and the intercept gains 1.7 dB, but it still misses the -10 dBm row by 2.9 dB from two tones. It moves 0.27 mA from the buffer's 1.0 mA to the follower's 0.5 mA, which breaks the specification's current split, and gain at ss_hot falls by 0.6 dB.

NF, loop stability, wake-up and the other corners were not run for this attempt. The analysis of the intercept is in "Linearity on the transistors".
