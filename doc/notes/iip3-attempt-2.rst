IIP3 attempt 2: a narrower follower
===================================

MF was narrowed from 120 um to 80 um in 16 fingers on the same RS, so that it runs at 1.5 times the density at the same current, with less well at fs and less gate at out.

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
     - -13.88 to -14.11
   * - ``signoff sim benches/linearity.toml twotone --corner tt``
     - tt
     - IIP3 from two tones (dBm)
     - -14.61
     - not run
   * - ``signoff sim signoff/hinlna.toml ac --corner tt``
     - tt
     - gain (dB)
     - 15.14
     - 15.42
   * - ``signoff sim signoff/hinlna.toml ac --corner tt``
     - tt
     - S11 (dB)
     - -23.49
     - -25.42
   * - ``signoff sim signoff/hinlna.toml ac --corner ss_hot``
     - ss_hot
     - gain (dB)
     - 14.26
     - 14.52
   * - ``signoff sim signoff/hinlna.toml ac --corner ss_hot``
     - ss_hot
     - S11 (dB)
     - -13.54
     - -14.86
   * - ``signoff sim signoff/hinlna.toml headroom --corner ss_cold``
     - ss_cold
     - MP margin (V)
     - 0.064
     - 0.047

Why it was not kept
-------------------

The intercept gains only 0.5 dB, 3.9 dB short of the row. MF's drop rises by 22 mV, so MP's margin at ss_cold falls to 0.047 V and fails the project's 0.05 V row.

NF, loop stability, wake-up and the other corners were not run for this attempt. The analysis of the intercept is in "Linearity on the transistors".
