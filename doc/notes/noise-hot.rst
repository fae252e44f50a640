Noise figure at the hot corners
===============================

The noise figure misses the 5 dB row at ss_hot and ff_hot, and after the headroom fix of the load (see headroom.rst) also at tt. On the second cut's schematic the noise bench (``signoff sim signoff/hinlna.toml noise --corner CORNER``) reads 5.33 dB at tt, 4.38 dB at ss_cold, 6.43 dB at ss_hot, 4.16 dB at ff_cold and 5.88 dB at ff_hot.

Analysis
--------

ngspice's ``noise ... 1`` gives each device's output noise as a density in V/sqrt(Hz). Uncorrelated sources add in power, so each density is squared, divided by the squared total and scaled to F - 1. ``meas.noise_shares`` does this and refuses a run whose squared device densities do not add up to the total output noise. The table below comes from ``signoff sim benches/noise_shares.toml noise_shares --corner ss_hot`` on the drawn second cut (commit 8febe30, hinlna_core, hinlna_fb and hinlna_buf extracted), which reads NF 6.55 dB, F - 1 = 3.52.

.. list-table::
   :header-rows: 1

   * - device
     - share of F - 1
   * - M1
     - 1.95
   * - MP
     - 0.53
   * - MB
     - 0.33
   * - M2
     - 0.23
   * - MF
     - 0.18
   * - RF
     - 0.11
   * - RL
     - 0.11
   * - R1
     - 0.029
   * - RSB
     - 0.017
   * - replica and decoupling on vbp and vcas (hinlna_bias)
     - 0.012
   * - RS
     - 0.010
   * - enable block and header (hinlna_pdctl)
     - 0.0004

An earlier version of this table added the densities before scaling them to F - 1. That put 0.87 on M1 and 0.33 on the bias network, and it led to attempt 4 below. In power the bias network never held a share of that size.

The row allows F - 1 = 2.16. M1's gate-referred noise is multiplied by the input factor \|1 + Rs/RF' + j w Cin Rs\|^2, near 1.9 with about 1 pF at rfin (200 fF pad, 30 fF wire, the gate of M1 and its Miller capacitance). The kit's LVT model gives a channel noise factor near 1.7 at L = 0.15 um, and gm falls from 53 mS at tt to 46 mS at ss_hot at the same 3 mA.

A sweep of the replica's M1R width at ss_hot (so that M1, and with it MP, carries more current) reads 6.01 dB at 3.56 mA, 5.74 dB at 4.13 mA and 5.57 dB from 5.0 to 5.4 mA, after which MP's own noise wins. With R1 shortened so that the extra current bypasses MP, the figure reaches 5.32 dB at 5.2 mA, 5.14 dB at 6.1 mA and 5.03 dB at 7.6 mA. Within this topology, 5 dB at ss_hot needs more than twice the 3 mA budget of the core.

Attempts
--------

Each attempt was one change to the schematic, run with the noise and ac benches at tt, ss_hot and ff_hot. Attempts 1 to 3 are recorded one by one, with their commands, in "NF attempt 1: a wider M1", "NF attempt 2: a wider cascode" and "NF attempt 3: shorter feedback and load resistors".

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

Attempt 4 went after a bias share that was never there. It was chosen from the density sum, which gave the replica and decoupling 0.33 of F - 1. With the decoupling set back to its earlier size (W = 40 um in 4 fingers for CBP and CCS) on a copy of the drawn second cut, the same shares run reads F - 1 = 3.62 at ss_hot, with 0.061 on the bias network. The larger capacitors take that to 0.012, and the rest of the 0.10 that the attempt gained comes from MB, M2 and MP, whose input-referred noise falls slightly with the stiffer bias lines.
