NF attempt 3: shorter feedback and load resistors
=================================================

RF was shortened to 2.4 um and RL lengthened to 5.5 um (both res_high_po 5.73 um wide), so that the feedback resistor adds less noise at the input and the load's real part takes less of the gain.

Runs
----

The change was made on the second cut's schematic, and each figure comes from one run of the project's benches on it.

.. list-table::
   :header-rows: 1

   * - command
     - corner
     - figure
     - before
     - with the change
   * - ``signoff sim signoff/hinlna.toml noise --corner tt``
     - tt
     - NF (dB)
     - 5.43
     - 5.25
   * - ``signoff sim signoff/hinlna.toml noise --corner ss_hot``
     - ss_hot
     - NF (dB)
     - 6.54
     - 6.37
   * - ``signoff sim signoff/hinlna.toml noise --corner ff_hot``
     - ff_hot
     - NF (dB)
     - 5.99
     - 5.78
   * - ``signoff sim signoff/hinlna.toml ac --corner ss_hot``
     - ss_hot
     - S11 (dB)
     - not recorded
     - -7.70

Why it was not kept
-------------------

This is the best NF found, 6.37 dB at ss_hot, still 1.37 dB above the row, and it loses the input match: S11 at ss_hot reads -7.70 dB against the -8 dB row. The match and NF trade against each other through RF, and M1 with RF alone take 2.06 of the 2.16 of F - 1 that the row allows at ss_hot (see "Noise figure at the hot corners").
