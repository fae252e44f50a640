NF attempt 1: a wider M1
========================

M1 was widened from 480 um in 96 fingers to 600 um in 120 fingers, with its current held at 3 mA by the replica, so that it runs at lower density and higher transconductance for the same current.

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
     - 5.55
   * - ``signoff sim signoff/hinlna.toml noise --corner ss_hot``
     - ss_hot
     - NF (dB)
     - 6.54
     - 6.67
   * - ``signoff sim signoff/hinlna.toml noise --corner ff_hot``
     - ff_hot
     - NF (dB)
     - 5.99
     - 6.08
   * - ``signoff sim signoff/hinlna.toml ac --corner ss_hot``
     - ss_hot
     - S11 (dB)
     - not recorded
     - -8.56

Why it was not kept
-------------------

NF rose at every corner. The added gate capacitance raises the input factor that multiplies M1's gate-referred noise (see the analysis in "Noise figure at the hot corners") by more than the extra transconductance lowers that noise, and S11 at ss_hot moved towards its -8 dB row.
