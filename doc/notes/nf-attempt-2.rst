NF attempt 2: a wider cascode
=============================

The cascode M2 was widened from 100 um to 150 um, so that the gain from rfin to the cascode node falls and M1's Miller capacitance at rfin with it.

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
     - 5.42
   * - ``signoff sim signoff/hinlna.toml noise --corner ss_hot``
     - ss_hot
     - NF (dB)
     - 6.54
     - 6.53
   * - ``signoff sim signoff/hinlna.toml noise --corner ff_hot``
     - ff_hot
     - NF (dB)
     - 5.99
     - 5.95
   * - ``signoff sim signoff/hinlna.toml ac --corner ss_hot``
     - ss_hot
     - S11 (dB)
     - not recorded
     - -8.36

Why it was not kept
-------------------

NF fell by 0.01 dB at ss_hot, while S11 at ss_hot lost about 1 dB of its margin to the added source and drain capacitance at the cascode node. M1's Miller term is a small part of the capacitance at rfin, so this lever cannot close the 1.5 dB gap.
