IIP3 attempt 1: twice the follower current
==========================================

The follower's sink RS was shortened from 22 um to 10.36 um with MF kept at 120 um, so that MF runs about twice the current (0.98 mA against 0.49 mA) at twice the density. Its swing at the intercept, relative to its bias, halves.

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
     - -10.07 to -10.21
   * - ``signoff sim benches/linearity.toml twotone --corner tt``
     - tt
     - IIP3 from two tones (dBm)
     - -14.61
     - -10.26
   * - ``signoff sim signoff/hinlna.toml ac --corner tt``
     - tt
     - gain (dB)
     - 15.14
     - 15.19
   * - ``signoff sim signoff/hinlna.toml ac --corner tt``
     - tt
     - S11 (dB)
     - -23.49
     - -15.21
   * - ``signoff sim signoff/hinlna.toml ac --corner ss_hot``
     - ss_hot
     - gain (dB)
     - 14.26
     - 14.15
   * - ``signoff sim signoff/hinlna.toml ac --corner ss_hot``
     - ss_hot
     - S11 (dB)
     - -13.54
     - -16.93
   * - ``signoff sim signoff/hinlna.toml headroom --corner ss_cold``
     - ss_cold
     - MP margin (V)
     - 0.064
     - 0.033

Why it was not kept
-------------------

This is the best intercept found, -10.26 dBm from two tones, and it is still below the -10 dBm row on the schematic. MF's gate-source drop rises by 38 mV and out with it, so MP's margin at ss_cold falls to 0.033 V against the project's 0.05 V row, and MF draws 0.98 mA against its 0.5 mA budget in the specification's current split.

NF, loop stability, wake-up and the other corners were not run for this attempt. The analysis of the intercept is in "Linearity on the transistors".
