Noise figure at the hot corners
===============================

The noise figure misses the 5 dB row at ss_hot and ff_hot, and after the headroom fix of the load (see headroom.rst) also at tt. On the second cut's schematic the noise bench (``signoff sim signoff/hinlna.toml noise --corner CORNER``) reads 5.33 dB at tt, 4.38 dB at ss_cold, 6.43 dB at ss_hot, 4.16 dB at ff_cold and 5.88 dB at ff_hot.

Analysis
--------

A noise summary of the same deck at ss_hot (ngspice ``noise ... 1`` with the per-device totals, scaled so that they add up to F - 1 = 3.51 of the design before the decoupling change below) splits the excess noise as follows.

.. list-table::
   :header-rows: 1

   * - device
     - share of F - 1
   * - M1
     - 0.87
   * - MP
     - 0.47
   * - MB
     - 0.37
   * - RF
     - 0.29
   * - M2
     - 0.28
   * - RL
     - 0.27
   * - MF
     - 0.25
   * - replica and decoupling on vbp and vcas (M1R, CBP, MPD, M2R, CCS)
     - 0.33
   * - R1, RSB, RS and the rest
     - 0.38

The row allows F - 1 = 2.16. M1's gate-referred noise is multiplied by the input factor \|1 + Rs/RF' + j w Cin Rs\|^2, near 1.9 with about 1 pF at rfin (200 fF pad, 30 fF wire, the gate of M1 and its Miller capacitance). The kit's LVT model gives a channel noise factor near 1.7 at L = 0.15 um, and gm falls from 53 mS at tt to 46 mS at ss_hot at the same 3 mA.

A sweep of the replica's M1R width at ss_hot (so that M1, and with it MP, carries more current) reads 6.01 dB at 3.56 mA, 5.74 dB at 4.13 mA and 5.57 dB from 5.0 to 5.4 mA, after which MP's own noise wins. With R1 shortened so that the extra current bypasses MP, the figure reaches 5.32 dB at 5.2 mA, 5.14 dB at 6.1 mA and 5.03 dB at 7.6 mA. Within this topology, 5 dB at ss_hot needs more than twice the 3 mA budget of the core.

Attempts
--------

Each attempt was one change to the schematic, run with the noise and ac benches at tt, ss_hot and ff_hot.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - NF tt / ss_hot / ff_hot (dB)
     - S11 at ss_hot (dB)
     - kept
   * - 1
     - M1 600 um in 120 fingers, more gm at the same current
     - 5.55 / 6.67 / 6.08
     - -8.56
     - no, the gate capacitance costs more through the input factor than gm gains
   * - 2
     - M2 150 um, less gain at the cascode node and less Miller capacitance at rfin
     - 5.42 / 6.53 / 5.95
     - -8.36
     - no, 0.01 dB of NF for 1 dB of S11
   * - 3
     - RF 2.4 um and RL 5.5 um long, less resistor noise
     - 5.25 / 6.37 / 5.78
     - -7.70
     - no, the match at ss_hot fails
   * - 4
     - CBP and CCS four times larger (8 pF each), the vbp and vcas noise shorted at 2.4 GHz
     - 5.33 / 6.43 / 5.88
     - -9.31
     - yes

The figures of attempts 1 to 3 are against 5.43 / 6.54 / 5.99 dB for the design they were tried on. The row stays open and is listed in signoff/pending with its best figure.
