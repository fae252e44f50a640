Range crossings
===============

The corners of the sign-off run pair slow transistors with high resistors and capacitors, low supply with slow transistors and high supply with fast ones. The specification's ranges also allow the crossings of those pairs, so each block's shortest bench was run once at six more points. ``make crossings`` runs them from benches/crossings.toml, which holds the same cells, drawn layouts and benches as signoff/hinlna.toml, and gathers the figures with ``meas.gather`` into build/crossings/table.md.

.. list-table::
   :header-rows: 1

   * - point
     - transistors
     - temperature
     - supply
     - resistors and capacitors
   * - ff_hot_1v62
     - ff
     - 85 C
     - 1.62 V
     - low
   * - ss_cold_1v98
     - ss
     - -40 C
     - 1.98 V
     - high
   * - ss_rc_low
     - ss
     - 27 C
     - 1.8 V
     - low
   * - ff_rc_high
     - ff
     - 27 C
     - 1.8 V
     - high
   * - sf
     - sf
     - 27 C
     - 1.8 V
     - nominal
   * - fs
     - fs
     - 27 C
     - 1.8 V
     - nominal

Results
-------

The figures below come from one run of ``make crossings`` on the second cut, with hinlna_core, hinlna_fb and hinlna_buf extracted and the bias and enable blocks on their schematics. The ac, noise, loop, wake, pd and headroom benches were run. The tone and start-up benches were not, because the ac and wake benches cover the same blocks in less time.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - ff_hot_1v62
     - ss_cold_1v98
     - ss_rc_low
     - ff_rc_high
     - sf
     - fs
   * - gain at 2.44 GHz (dB)
     - at least 10
     - 12.31
     - 17.21
     - 14.28
     - 14.66
     - 14.50
     - 14.68
   * - S11, 2.40 to 2.48 GHz (dB)
     - at most -8
     - -17.14
     - -12.37
     - -15.37
     - -19.30
     - -19.82
     - -16.97
   * - NF at 2.44 GHz (dB)
     - at most 5
     - 6.64
     - 3.96
     - 5.69
     - 5.16
     - 5.47
     - 5.39
   * - loop phase margin (deg)
     - at least 45
     - 122.6
     - 78.3
     - 91.8
     - 121.9
     - 108.4
     - 100.7
   * - loop gain margin (dB)
     - at least 10
     - 18.01
     - 13.06
     - 13.95
     - 17.69
     - 16.64
     - 14.65
   * - wake-up (us)
     - at most 1
     - 0.164
     - 0.149
     - 0.146
     - 0.173
     - 0.151
     - 0.165
   * - settled supply current (mA)
     -
     - 4.59
     - 4.59
     - 4.86
     - 4.41
     - 4.36
     - 4.64
   * - power-down current (uA)
     - at most 2
     - 0.119
     - 0.0002
     - 0.0001
     - 0.013
     - 0.0002
     - 0.004
   * - MP's Vds - Vdsat (V)
     - at least 0.05 at ss_cold
     - 0.313
     - 0.419
     - 0.279
     - 0.476
     - 0.504
     - 0.256

Every loop run found one unity crossing and one phase crossing.

Findings
--------

The match, which the review found at -7.84 dB at the fs crossing of the first cut, reads -16.97 dB there now, so it needs no own row. Gain, loop margins, wake-up, power-down current and MP's headroom hold at every point. The noise figure misses the 5 dB row at five of the six points, as it does at tt, ss_hot and ff_hot. It is the same open row as in doc/notes/noise-hot.rst, and signoff/pending lists these figures under it.
