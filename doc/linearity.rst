Linearity on the transistors
============================

The input intercept of hinlna on the transistors is set by its two source followers. The input current of the matched amplifier flows through RF into the feedback follower MF (nfet_01v8_lvt, 120 um, 0.49 mA at tt on the 1.3 kOhm res_high_po sink RS), and the buffer MB (50 um, 0.90 mA at tt on the 0.9 kOhm sink RSB) drives the mixer input, whose 2 kOhm takes 0.28 mA of that current. With both followers replaced by linear stand-ins, the core alone would give -7.4 dBm at tt on the schematic.

The specification's IIP3 row (at least -10 dBm at 2.44 GHz, from a two-tone run) is judged on the Verilog-A model. The model, fitted at each corner from the extracted transistors by the ``model`` bench of the sign-off run, misses the row at every corner (-17.02 dBm at ss_cold to -13.37 dBm at ff_hot, doc/datasheet.rst), and so do the transistors. The drawn design gives -15.33 dBm at tt and ranges from -17.06 dBm (ss_cold) to -13.49 dBm (ff_hot) in ``make twotone`` on the extracted blocks. The best figure found on the transistors is -10.26 dBm at tt on the schematic (attempt 1 below), and that design takes the load MP out of its margin at ss_cold.

Method
------

Both measurements are make targets outside CI. Each runs ``signoff sim benches/linearity.toml`` at tt, ss_cold, ss_hot, ff_cold and ff_hot, one run folder per corner, and collects the figures into ``build/twotone/table.md`` or ``build/linearity/table.md`` with ``meas.gather``. hinlna_core, hinlna_fb and hinlna_buf are simulated from their extracted netlists (capacitance only), hinlna_bias and hinlna_pdctl from their schematics, and the well junctions and the wiring between the blocks come from ``spice/hinlna.spice``. The source is the 50 Ohm port with 10 pF and the pad, and the load is the mixer input, as in the other benches.

``make twotone`` drives tones at 2.430 and 2.450 GHz, -36 dBm available each, through ``benches/twotone.sp`` for 120 ns with gear integration. ``meas.twotone`` takes one 100 ns frame after 20 ns of settling, so that both tones and both third-order products (2.410 and 2.470 GHz) fall on bins, and reads each product against its neighbouring tone. ``iip3_dbm`` is the lower of the two intercepts, referred to the available power of one tone. Its ``gain_db`` is rfout over the source EMF, about 6 dB under the gain from rfin.

``make linearity`` runs single tones at 2.44 GHz through ``benches/linearity.sp`` at -60, -40, -36, -33 and -30 dBm available. Every run lasts 35 ns at a fixed 1 ps step (gear, with a large trtol), so all levels share one time grid. ``meas.linearity`` takes the phasor of rfout against the source EMF over a 25 ns frame after 10 ns and divides it by the phasor of the -60 dBm run. A cubic term changes the complex gain in proportion to the input power, so each level P implies an intercept

.. math::

   \mathrm{IIP3} = 10 \log_{10} \frac{P - P_\mathrm{ref}}{\left| G / G_\mathrm{ref} - 1 \right|}

with both powers in mW. The magnitude of the gain alone would mislead here, because the change lies 70 to 100 degrees from the compressive direction and is mostly a change of phase. A linear RC network on its own port, driven by the same EMF, goes through the same steps, and its change (the floor, near -312 dB) shows that the grid adds nothing. At -30 dBm the peak input current is at most 0.22 mA (ff_cold), under half of MF's bias at every corner (0.43 mA at ss_hot to 0.58 mA at ff_cold on the schematic). An intercept that holds within a few tenths of a dB from -40 to -30 dBm shows that a cubic term describes the change.

Results on the drawn blocks
---------------------------

``make twotone``, core, follower and buffer extracted:

.. list-table::
   :header-rows: 1

   * - corner
     - gain, EMF to rfout (dB)
     - IM3 at 2.410 GHz (dBc)
     - IM3 at 2.470 GHz (dBc)
     - IIP3 from 2.410 GHz (dBm)
     - IIP3 from 2.470 GHz (dBm)
     - IIP3, lower (dBm)
   * - tt
     - 9.48
     - -41.3
     - -41.4
     - -15.33
     - -15.28
     - -15.33
   * - ss_cold
     - 10.18
     - -37.9
     - -38.0
     - -17.06
     - -16.99
     - -17.06
   * - ss_hot
     - 9.94
     - -40.7
     - -40.8
     - -15.65
     - -15.59
     - -15.65
   * - ff_cold
     - 7.92
     - -43.0
     - -43.1
     - -14.50
     - -14.46
     - -14.50
   * - ff_hot
     - 8.06
     - -45.0
     - -45.1
     - -13.49
     - -13.44
     - -13.49

``make linearity``, core, follower and buffer extracted:

.. list-table::
   :header-rows: 1

   * - corner
     - gain at -60 dBm, EMF to rfout (dB)
     - IIP3 from -40 dBm
     - from -36 dBm
     - from -33 dBm
     - from -30 dBm (dBm)
     - gain change at -30 dBm (dB)
     - phase change at -30 dBm (deg)
     - peak input current at -30 dBm (uA)
   * - tt
     - 9.48
     - -15.11
     - -15.14
     - -15.18
     - -15.27
     - +0.0116
     - -1.92
     - 181
   * - ss_cold
     - 10.27
     - -16.75
     - -16.78
     - -16.83
     - -16.92
     - -0.1276
     - -2.71
     - 167
   * - ss_hot
     - 10.02
     - -15.59
     - -15.59
     - -15.59
     - -15.58
     - -0.0961
     - -1.98
     - 134
   * - ff_cold
     - 7.89
     - -14.17
     - -14.21
     - -14.28
     - -14.42
     - +0.0304
     - -1.57
     - 220
   * - ff_hot
     - 8.05
     - -13.36
     - -13.37
     - -13.40
     - -13.45
     - +0.0233
     - -1.26
     - 199

The two methods agree within 0.3 dB at every corner, the two-tone being the lower. The intercept is lowest at ss_cold, where the change also turns partly compressive (-0.13 dB of gain at -30 dBm).

On the schematic, ``signoff sim benches/linearity.toml linearity --corner tt --schematic`` gives -14.35 dBm from -40 dBm and -14.54 dBm from -30 dBm, and the two-tone on the schematic (run from the copy described under Runs) gives -14.61 dBm. The extracted capacitance costs about 0.7 dB at tt. The split, the attempts and the sweeps below are on the schematic at tt, so their figures sit about that much above what drawn blocks would give.

Split between the followers and the core
----------------------------------------

Each follower was replaced in turn by a linear stand-in with the same small-signal behaviour, on the schematic at tt. A stand-in holds the device's four admittances between gate and source, with the drain at vdda, at 2.44 GHz and at the tt operating point, taken from an ac run of the transistor alone at that bias. The conductances sit in a behavioural source with the DC current, and each susceptance is a capacitor current copied into its row, so that the non-reciprocal part stays. A behavioural source with ``ddt()`` read 1 dB more gain in ngspice's ac analysis than the transistor, so the susceptances are carried by real capacitors instead. The ac bench reads the same gain and S11 with and without the stand-ins. The sinks and the well junctions stay as drawn. The stand-ins hold ideal sources and serve this split only, so they are not part of the project.

.. list-table::
   :header-rows: 1

   * - followers
     - IIP3 from -40 to -30 dBm (dBm)
     - angle of the change at -36 dBm (deg)
     - gain at tt (dB)
     - S11 at tt (dB)
   * - every device a transistor
     - -14.35 to -14.54
     - -80
     - 15.14
     - -23.49
   * - MF linear
     - -8.88 to -8.95
     - -133
     - 15.14
     - -23.46
   * - MB linear
     - -14.14 to -14.31
     - -76
     - 15.14
     - -23.49
   * - MF and MB linear, the core alone
     - -7.36 to -7.42
     - -136
     - 15.14
     - -23.46

MF sets the intercept. With MF linear the intercept rises by 5.5 dB to -8.9 dBm, while a linear MB adds only 0.2 dB. The core with MB gives -8.9 dBm and the core alone -7.4 dBm, so even distortion-free followers leave less than 3 dB above the row at tt. With MF linear the angle of the change turns from -80 to -133 degrees, so MF's own product is mostly a change of phase. The stand-in removes MF's transconductance and capacitance nonlinearity together, and these runs do not separate the two.

Attempts
--------

Three attempts were run on the schematic, each recorded in its own note ("IIP3 attempt 1: twice the follower current" to "IIP3 attempt 3: current moved from the buffer to the follower"), each on a lever of the followers: MF's current at its drawn width, MF's inversion level with less well and gate at fs and out, and the split of the follower current. The sinks stay res_high_po 5.73 um wide, with their lengths set from the kit's model at tt for the wanted current. A changed follower keeps fingers of 5 um, and its p-well and deep n-well grow along their long side with the finger count. The pw2dn and ps2dn junctions in ``spice/hinlna.spice`` were sized from that estimate, because the drawn wells no longer match. Intercepts are from the linearity bench at tt, gain and S11 from the ac bench at tt and ss_hot, and MP's margin (the project's own row, at least +0.05 V) from the headroom bench at ss_cold. The two-tone was run for the best attempt and for attempt 3.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - MF (mA)
     - MB (mA)
     - IIP3, single tones, -40 to -30 dBm (dBm)
     - IIP3, two tones (dBm)
     - gain at tt (dB)
     - S11 at tt (dB)
     - gain at ss_hot (dB)
     - S11 at ss_hot (dB)
     - MP margin at ss_cold (V)
   * - none
     - the design as drawn (MF 120 um on RS 22 um, MB 50 um on RSB 14.6 um)
     - 0.49
     - 0.90
     - -14.35 to -14.54
     - -14.61
     - 15.14
     - -23.49
     - 14.26
     - -13.54
     - 0.064
   * - 1
     - RS 10.36 um with MF kept at 120 um, so MF runs twice the current at twice the density
     - 0.98
     - 0.95
     - -10.07 to -10.21
     - -10.26
     - 15.19
     - -15.21
     - 14.15
     - -16.93
     - 0.033
   * - 2
     - MF 80 um in 16 fingers on the same RS, so MF runs at 1.5 times the density with a smaller well at fs
     - 0.49
     - 0.93
     - -13.88 to -14.11
     - not run
     - 15.42
     - -25.42
     - 14.52
     - -14.86
     - 0.047
   * - 3
     - current moved from MB to MF at constant density (MF 180 um on RS 14.24 um, MB 35 um on RSB 26.83 um)
     - 0.74
     - 0.63
     - -12.68 to -12.84
     - -12.89
     - 14.66
     - -16.72
     - 13.64
     - -13.46
     - 0.064

Attempt 1 gives the best intercept found, -10.09 dBm from single tones and -10.26 dBm from two tones. MF's gate-source drop rises by 38 mV, so out rises with it, MP's margin at ss_cold falls to 0.033 V, and MF draws 0.98 mA against its 0.5 mA budget. It fails the margin row and the current split.

Attempt 2 raises MF's density at the same current and puts less well and gate on fs and out, which gains only 0.5 dB. MF's drop rises by 22 mV and MP's margin falls to 0.047 V. It fails the margin row.

Attempt 3 keeps MP's margin, the total follower current (1.37 mA against 1.40 mA) and every small-signal row at tt and ss_hot, and gains 1.7 dB to -12.71 dBm from single tones and -12.89 dBm from two tones. It moves 0.27 mA from the buffer's 1.0 mA to the follower's 0.5 mA, which changes the current split of the architecture, and gain at ss_hot falls by 0.6 dB. It still misses the -10 dBm row by 2.7 dB on the schematic.

NF, loop stability, wake-up and the corners other than tt and the two listed were not run for the attempts.

Follower and buffer currents
----------------------------

For the datasheet, the sinks of MF and MB were shortened to scale their currents by 1.5, 2, 3 and 4, each alone and both together. The widths were scaled by the same factor, so the gate-source drops stay within 0.3 mV of the drawn design and MP's margin within 6 mV. For MB the factor applies to its whole drain current, the mixer load's share included. Single tones at tt on the schematic:

.. list-table::
   :header-rows: 1

   * - scaled
     - scale
     - MF (mA)
     - MB (mA)
     - supply (mA)
     - IIP3, -40 to -30 dBm (dBm)
     - gain at tt (dB)
     - S11 at tt (dB)
     - S11 at ss_hot (dB)
     - MP margin at ss_cold (V)
   * - MF
     - 1.5
     - 0.74
     - 0.90
     - 4.72
     - -12.46 to -12.61
     - 14.79
     - -16.78
     - -13.09
     - 0.064
   * - MF
     - 2
     - 0.98
     - 0.90
     - 4.97
     - -11.41 to -11.54
     - 14.46
     - -14.46
     - -11.74
     - 0.064
   * - MF
     - 3
     - 1.47
     - 0.90
     - 5.46
     - -10.61 to -10.71
     - 13.85
     - -12.37
     - -9.46
     - 0.063
   * - MF
     - 4
     - 1.97
     - 0.90
     - 5.95
     - -10.58 to -10.68
     - 13.26
     - -11.22
     - -7.80
     - 0.062
   * - MB
     - 1.5
     - 0.49
     - 1.35
     - 4.93
     - -14.30 to -14.48
     - 15.12
     - -23.34
     - -12.84
     - 0.063
   * - MB
     - 2
     - 0.49
     - 1.81
     - 5.38
     - -14.30 to -14.48
     - 15.04
     - -22.84
     - -12.18
     - 0.063
   * - MB
     - 3
     - 0.49
     - 2.71
     - 6.28
     - -14.34 to -14.50
     - 14.80
     - -20.62
     - -11.01
     - 0.062
   * - MB
     - 4
     - 0.49
     - 3.61
     - 7.17
     - -14.38 to -14.54
     - 14.54
     - -18.54
     - -10.00
     - 0.060
   * - MF and MB
     - 1.5
     - 0.74
     - 1.35
     - 5.17
     - -12.38 to -12.53
     - 14.77
     - -16.83
     - -12.47
     - 0.063
   * - MF and MB
     - 2
     - 0.98
     - 1.81
     - 5.87
     - -11.31 to -11.44
     - 14.35
     - -14.48
     - -10.83
     - 0.062
   * - MF and MB
     - 3
     - 1.47
     - 2.71
     - 7.26
     - -10.63 to -10.73
     - 13.49
     - -12.15
     - -8.27
     - 0.060
   * - MF and MB
     - 4
     - 1.96
     - 3.61
     - 8.64
     - -10.82 to -10.92
     - 12.64
     - -10.51
     - -6.53
     - 0.058

At constant current density the intercept never reaches -10 dBm. MF's current lifts it from -14.4 dBm to -10.6 dBm at three times, and a fourth time adds nothing because the wider follower loads out. S11 at ss_hot then reaches -9.5 dB at three times MF and -7.8 dB at four, past the -8 dB row. MB's current leaves the intercept within 0.1 dB, as the split predicts, and costs S11 at ss_hot.

Held at its drawn 120 um, MF comes within 0.1 dB of the row at twice its current (attempt 1) and passes it at 2.5 times, at the cost of MP's margin:

.. list-table::
   :header-rows: 1

   * - scale of MF's sink current
     - MF (mA)
     - IIP3, -40 to -30 dBm (dBm)
     - S11 at tt (dB)
     - S11 at ss_hot (dB)
     - MP margin at ss_cold (V)
   * - 1.5
     - 0.74
     - -11.79 to -11.97
     - -17.32
     - -15.83
     - 0.047
   * - 2
     - 0.98
     - -10.07 to -10.21
     - -15.21
     - -16.93
     - 0.033
   * - 2.5
     - 1.23
     - -8.98 to -9.09
     - -14.18
     - -17.61
     - 0.022
   * - 3
     - 1.47
     - -8.33 to -8.42
     - -13.60
     - -18.24
     - 0.012

MF's current is the lever. At 1.5 times, the intercept gains 1.9 dB at constant density and 2.6 dB at constant width, against 0.5 dB for the density alone (attempt 2). At constant density the added width loads out, so beyond about twice the current only a denser MF helps, and out sits at VGS1 plus VGSF, so every millivolt of MF's drop comes out of MP's headroom. No follower change found here reaches -10 dBm within the budgeted currents and MP's margin. On the transistors, -10 dBm would take MF at about 1.2 mA at its drawn width (-9.0 dBm on the schematic at 1.23 mA, if extraction costs the 0.7 dB that it costs the drawn design at tt), with about 0.03 V of MP's margin at ss_cold won back elsewhere on the schematic, and more once extracted.

Runs
----

.. list-table::
   :header-rows: 1

   * - figures
     - command
     - netlists
   * - results on the drawn blocks
     - ``make twotone``, then ``make linearity``
     - core, follower and buffer extracted, bias and enable on the schematic
   * - schematic baseline
     - ``signoff sim benches/linearity.toml linearity --corner tt --schematic``
     - schematic
   * - split, attempts and sweeps
     - ``signoff sim`` of the linearity, twotone and ac benches at tt, ac at ss_hot and headroom at ss_cold, from a copy of the project with the changed follower and buffer netlists, through a copy of ``benches/linearity.toml`` without its layout entries and with the ac and headroom benches of ``signoff/hinlna.toml``
     - schematic, changed netlists not in the project

The copy's unchanged baseline reads the same intercepts as the ``--schematic`` run to the last printed digit.
