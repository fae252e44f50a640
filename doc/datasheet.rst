hinlna datasheet
================

hinlna is an inductorless resistive-feedback low-noise amplifier hard macro on SKY130 for the 2.40 to 2.48 GHz band of an IEEE 802.15.4 receiver. It takes a 50 Ohm input and drives the input of a mixer. The theory of the shunt feedback match and of the gm-enhanced cascode is given in the dissertation Low-Power CMOS Front-Ends for Wireless Personal Area Networks, chapter 6 (Low-Cost Resistive Feedback RF Circuits), sections 6.2 and 6.3.

Design
------

The input device M1 is an LVT common source with the LVT cascode M2 above it. The boost resistor R1 feeds the node between them from ``vdda`` and carries about half of M1's current or more (see the current split), so the PMOS load MP carries less and adds less noise. RL in series with CL, a 3 pF LVT MOS capacitor, loads the core output ``out``. It gives that node a real part at 2.44 GHz without carrying DC current, which the match needs because MP alone leaves the loop gain almost purely imaginary.

The feedback path is the LVT source follower MF, driven from ``out``, with the resistor RF from its source ``fs`` back to ``rfin``. The loop sets the 50 Ohm input resistance and is DC-coupled, with no series capacitor. No DC current flows in RF, so ``rfin`` sits at ``fs``, the loop biases M1 itself, and ``out`` sits two gate-source drops above ground (VGS1 plus VGSF). MF sits in its own p-well inside a deep n-well, with the p-well tied to its source, so it has no body effect and ``out`` stays low enough for MP to keep its headroom at ss_cold. The kit's Magic technology does not extract the junctions of these wells, so they are carried in spice/hinlna.spice, sized from the drawn wells.

A second follower MB, in its own isolated p-well in the same way, buffers ``out`` into the mixer input at ``rfout`` and keeps the mixer's load off the loop. Both followers sink their current into res_high_po resistors.

The bias block mirrors the 10 uA reference into a replica of M1, M2, R1 and MP and sets the gates of MP (``vbp``) and M2 (``vcas``). The replica holds M1 at 3.0 mA at tt. Both bias lines are decoupled by 8 pF MOS capacitors.

The enable block buffers ``en`` and drives the header MH, which connects ``vdd`` to the internal rail ``vdda`` (decoupled by 7 pF). With ``en`` low the header is off, ``vbp`` is held at ``vdda`` and ``vcas`` at ``vss``, and the reference current flows to ``vss`` through a switch and is not counted in the supply current. On a rising ``en`` an RC one-shot of about 100 ns turns on fast-charge switches that pull ``ibias`` and ``vcas`` up and ``vbp`` down near their final values, after which the bias and the loop settle on their own. Wake-up is the time from the ``en`` edge until the supply current and the DC level of ``rfout`` are both within 2% of their final values. A wake-up or start-up figure is printed only if the settled state is the active one (supply current at least 3.5 mA, ``rfout`` between 0.3 and 0.8 V, the last tenth of the record flat within 1%). With ``en`` tied to ``vdd`` during a supply ramp the one-shot sees no edge, and start-up relies on the reference current alone.

::

            vdd ──┬──────────────────────────────────────────────┐
                  │ pdctl: enable buffer, header MH, one-shot    │
             en ──┤ vdda (switched)          pd, fc, fcb ─► bias │
                  └──────────────┬───────────────────────────────┘
                                 │ vdda
    ibias ─► bias: replica ─► vbp, vcas ─┐
                                         ▼
    rfin ──┬─► core: M1, M2, R1, MP, RL+CL ─► out ──┬─► buf: MB ─► rfout
           │                                        │
           └─── RF ◄── fs ◄── fb: MF in its p-well ◄┘

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - view
   * - hinlna_core
     - M1 LVT common source (480 um in 96 fingers with dummies), M2 LVT cascode (100 um), R1 boost resistor (0.7 kOhm), MP PMOS load (200 um at L = 0.15 um), RL (330 Ohm) and CL (3 pF LVT MOS capacitor) at ``out``
     - drawn
   * - hinlna_fb
     - MF LVT follower (120 um) in its own deep n-well and p-well with a guard ring, 1.3 kOhm sink, RF of 150 Ohm
     - drawn
   * - hinlna_buf
     - MB LVT follower (50 um) in its own deep n-well and p-well with a guard ring, 0.9 kOhm sink
     - drawn
   * - hinlna_bias
     - reference diode, replica of M1, M2, R1 and MP, cascode gate stack, 8 pF on ``vbp`` and on ``vcas``, power-down and fast-charge switches
     - schematic
   * - hinlna_pdctl
     - enable buffer, 4800 um header at L = 0.25 um, RC one-shot of about 100 ns, gate drivers, 7 pF on ``vdda``
     - schematic

The top level (spice/hinlna.spice) joins the five cells and adds the follower well junctions and the estimated wiring between the blocks.

Ports and operating conditions
------------------------------

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - direction
     - range
     - description
   * - rfin
     - signal
     - in
     - DC level set by the loop, 0.60 V (ff_hot) to 0.72 V (ss_cold), 0.65 V at tt
     - RF input. The pad and a 10 pF coupling capacitor are outside the macro.
   * - rfout
     - signal
     - out
     - DC 0.50 V (ff_hot) to 0.63 V (ss_cold), 0.56 V at tt
     - Buffer output into the mixer input (150 fF in parallel with 2 kOhm to vss).
   * - en
     - digital
     - in
     - 0 to vdd
     - High for active, low for power-down.
   * - ibias
     - signal
     - in
     - 10 uA, node near 0.65 V
     - Reference current, sunk to vss by a diode-connected LVT device. In power-down it flows to vss through a switch.
   * - vdd
     - power
     - inout
     - 1.62 to 1.98 V
     - Supply. The header feeds the internal rail vdda from it.
   * - vss
     - ground
     - inout
     - 0 V
     - Ground and substrate.

Every bench holds the macro under the conditions below (benches/port.spice and benches/load.spice).

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - source
     - 50 Ohm port through 10 pF, with 200 fF of pad capacitance at rfin
   * - load
     - mixer input at rfout, 150 fF in parallel with 2 kOhm
   * - reference
     - 10 uA into ibias from a separate supply, through 10 MOhm in parallel with 1 pF
   * - enable
     - en driven through 1 kOhm, with a 200 ps edge where it switches
   * - gain
     - from rfin to rfout, unless stated
   * - temperature
     - -40 to 85 C

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - supply (V)
     - temperature (C)
     - resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - nominal
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low

Results
-------

.. include:: results.rst

The mark column names the netlist that each figure was simulated on (extracted, schematic or model), and the met column judges the worst figure against the specification's limit. A row with no mark has no figure yet and stands in signoff/pending.

Current split
~~~~~~~~~~~~~

The settled current of each block, in mA, is read by device from an ngspice ``op`` of the ac deck at each corner, on the schematic with the well junctions and the wiring between the blocks of spice/hinlna.spice. The buffer's share includes the mixer load, and the bias share is the supply current less the other three.

.. list-table::
   :header-rows: 1

   * - block (budget at tt)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - core, M1 (3.0 mA)
     - 2.99
     - 2.36
     - 2.92
     - 3.12
     - 3.96
   * - of which R1
     - 1.79
     - 1.39
     - 1.41
     - 2.30
     - 2.31
   * - of which MP and M2
     - 1.20
     - 0.97
     - 1.50
     - 0.81
     - 1.65
   * - follower, MF (0.5 mA)
     - 0.49
     - 0.49
     - 0.43
     - 0.58
     - 0.51
   * - buffer, MB (1.0 mA)
     - 0.90
     - 0.95
     - 0.82
     - 1.02
     - 0.89
   * - bias and enable (0.1 mA)
     - 0.094
     - 0.091
     - 0.092
     - 0.096
     - 0.102
   * - supply
     - 4.48
     - 3.90
     - 4.26
     - 4.81
     - 5.46

At L = 0.15 um the load MP follows the replica diode less closely where its source-drain voltage is large, so M1 carries 4.0 mA at ff_hot. M2 carries 0.81 mA at ff_cold, less than the 1.3 mA first planned for the cascode pole, and the loop gain margin at ff_cold still meets its row with the blocks extracted (see the results table).

Behavioural model
-----------------

model/hinlna.va is a Verilog-A model of the macro for receiver-level simulation, where the transistors would be too slow for long records. ``make`` compiles it with OpenVAF into build/model/hinlna.osdi, which ngspice loads with ``pre_osdi``. It has the macro's six pins and holds the input impedance, the gain with one pole, a cubic term with its phase, the input-referred noise and the enable settling. Its parameters are fitted at each corner from the transistors of that corner, so a model card belongs to one corner.

The model is built from these equations, with :math:`a` the enable state, :math:`x` the signal at rfin and :math:`\omega_c` the carrier:

.. math::

   \tau_w \frac{da}{dt} + a = \tfrac{1}{2}\left(1 + \tanh\frac{V_{en} - \theta V_{dd}}{w}\right)

   V_{rfin} - a V_{in} = R_{in} I_{in} + L_{in} \frac{dI_{in}}{dt}

   x = V_{rfin} - a V_{in} + v_n, \qquad x_q = \frac{1}{\omega_c} \frac{dx}{dt}

   y = x + c \left(x^2 + x_q^2\right) \left(x \cos\varphi + x_q \sin\varphi\right)

   \left(1 + \frac{s}{\omega_p}\right) v_p = -A\, a\, y

   I_{out} = G_{out} \left(a V_{out} + v_p - V_{rfout}\right) - C_{out} \frac{dV_{rfout}}{dt}, \qquad I_{dd} = a I_q + G_{out} \left(a V_{out} + v_p - V_{rfout}\right)

For a tone of amplitude :math:`X` at rfin at the carrier, :math:`x^2 + x_q^2` is :math:`X^2` and :math:`x \cos\varphi + x_q \sin\varphi` is the tone turned by :math:`\varphi`, so the gain changes by the factor :math:`1 + c X^2 e^{j\varphi}`. The cubic term keeps the phase of the change, which on the transistors lies 70 to 100 degrees from the compressive direction (doc/linearity.rst), and its input intercept is :math:`1/\sqrt{c}` in rfin amplitude. The output current is drawn from vdd, so the mixer load's current is a supply current as it is on the transistors.

Fitting
~~~~~~~

The ``model`` bench of signoff/hinlna.toml (meas/model.py, decks in benches/model/) runs at every corner of the sign-off run. It simulates the macro with hinlna_core, hinlna_fb and hinlna_buf extracted and the bias and enable blocks on their schematics, in the bench's source and load, with zero-volt meters at rfin, rfout and ibias. It fits the parameters as follows.

.. list-table::
   :header-rows: 1

   * - parameters
     - taken from
   * - ``input_resistance``, ``input_inductance``
     - the input impedance at 2.44 GHz from the ac run, which the falling loop gain makes inductive
   * - ``input_bias``, ``output_bias``, ``quiescent_current``, ``ibias_resistance``
     - the operating point, the output bias being the open-circuit level behind the output conductance
   * - ``output_conductance``, ``output_capacitance``
     - an ac run with 1 A into rfout and the source quiet, from the macro's own current
   * - ``gain``, ``pole_frequency``
     - the loaded gain from rfin to rfout at 2.44 GHz, referred to the open-circuit output through the output admittance and the measured load, whose phase sets the pole
   * - ``input_noise``
     - the output noise at 2.44 GHz from .noise with a noiseless source, over the loaded gain
   * - ``cubic``, ``cubic_angle``
     - the complex change of rfout against the source EMF between single tones at 2.44 GHz of -40 and -33 dBm on one fixed time grid, divided by the change of the squared rfin amplitude
   * - ``wake_time_constant``
     - the transistors' wake-up time over ln 50, the 2% band of the wake bench

The change is taken against the source EMF and not against rfin, because distortion in the follower MF also moves rfin and would cancel from rfout over rfin. The -33 dBm level keeps the peak input current, which flows into MF, at most half of MF's least bias over the corners (0.43 mA at ss_hot), and the bench fails if it reads more than 0.2 mA. The bench also fails if the input is not inductive, if the gain's phase does not fit one pole, or if any simulation fails.

It then runs the fitted model in the same source and load: an ac run and .noise, the same two single tones, a two-tone at 2.430 and 2.450 GHz of -30 dBm each over a 100 ns frame after 20 ns, and the wake run. It prints ``model.gain_error_db``, the difference between the model's and the transistors' tone gain from rfin to rfout at -40 dBm, which the model_gain row holds to 0.5 dB, and ``model.iip3_dbm`` from the two-tone FFT, which the iip3 row judges. The tables below come from the sign-off run.

.. include:: model.rst

The fit matches the transistors' small-signal behaviour at 2.44 GHz exactly, so the gain error measures the model's own transient behaviour, and the NF and the settled power of the model repeat the transistors' by construction, which checks the fit and nothing more. Where the output susceptance is negative (ss_cold, -45 uS), ``output_capacitance`` is set to 0 and the unloaded gain takes up the difference, so the loaded gain stays exact, and the bench prints a note. Away from the carrier the one pole and the series inductance are approximations, and the model's S11, whose highest point lies at a band edge, reads within 0.5 dB of the transistors' at every corner. The model's two-tone intercept agrees with ``make twotone`` on the transistors (doc/linearity.rst) within 0.3 dB at every corner.

The model holds one corner's behaviour and has no temperature or supply dependence of its own. It is unilateral, so the load at rfout does not reach rfin. Its nonlinearity is of third order only, valid up to about -25 dBm at the input, where the followers still carry their bias. Its noise is a white source in series with the input, fitted at 2.44 GHz. In power-down it draws no current and drives rfout low through its output conductance, and it models neither the power-down leakage nor the start-up from a supply ramp.

Curves
------

.. figure:: ac_tt.png

   Gain from rfin to rfout and S11 at the port at tt, from the ac bench with the core, follower and buffer extracted (``make plots``, which runs ``signoff sim signoff/hinlna.toml ac --corner tt``). The band is shaded.

.. figure:: wake_tt.png

   Supply current and rfout after the ``en`` edge at 0.1 us at tt, from the wake bench with the three blocks extracted (``make plots``, ``signoff sim signoff/hinlna.toml wake --corner tt``). The header's inrush is clipped.

.. figure:: linearity_tt.png

   Change of the complex gain from the source EMF to rfout against the -60 dBm run, over the single tones at 2.44 GHz, at tt with the three blocks extracted, and the intercept that each level implies. Made by ``make plot-linearity`` from the run folder of ``make linearity LINEARITY_CORNERS=tt`` (build/linearity/tt/linearity). The change is mostly a change of phase, so the magnitude of the gain alone would mislead (doc/linearity.rst).

.. figure:: layout_core.png
   :width: 500

   hinlna_core, drawn by layout/hinlna_core.tcl (``make layout``, picture by ``make layout-png``).

.. figure:: layout_fb.png
   :width: 500

   hinlna_fb, drawn by layout/hinlna_fb.tcl (``make layout``, picture by ``make layout-png``).

.. figure:: layout_buf.png
   :width: 320

   hinlna_buf, drawn by layout/hinlna_buf.tcl (``make layout``, picture by ``make layout-png``).

Area
----

The drawn blocks' areas are their bounding boxes as the sign-off run of each block reports them (CELL.area_um2 in ``signoff run signoff/hinlna_core.toml``, hinlna_fb.toml and hinlna_buf.toml).

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - basis
   * - hinlna_core
     - 2468
     - drawn
   * - hinlna_fb
     - 1045
     - drawn
   * - hinlna_buf
     - 605
     - drawn
   * - hinlna_bias and hinlna_pdctl
     - 16630
     - estimate, table below
   * - macro
     - about 23000
     - estimate, the sum of the above plus 10%

The bias and enable blocks are not drawn, so their area is an estimate from their devices in build/xschem/hinlna_bias.spice and build/xschem/hinlna_pdctl.spice. The area of each transistor and MOS capacitor is taken as ``(W/nf) * (nf*L + (nf+1)*0.29)``, its gate and diffusion with the 0.29 um that the schematics give each source and drain, and the area of each resistor as ``W*L``. The same rule gives 825 um2 for the devices of hinlna_core, whose drawn bounding box is 2468 um2, so 3.0 times the device area is allowed for guard rings, dummies and wiring. The drawn core holds small devices, closely wired. The header and the MOS capacitors are regular arrays and may need less, so the factor errs on the large side. A further 10% is allowed for the spacing between the five blocks and the routing among them, an allowance that no drawing supports yet. The macro area stays an estimate until the bias and enable blocks are drawn.

.. list-table::
   :header-rows: 1

   * - devices
     - W / L (um) or value
     - device area (um2)
   * - header MH (pfet_01v8, 480 fingers)
     - 4800 / 0.25
     - 2595
   * - decoupling on vbp (CBP, pfet_01v8) and vcas (CCS, LVT), 8 pF each, in 16 fingers
     - 160 / 4 each
     - 1379
   * - decoupling on vdda (CVA, LVT, 20 fingers), 7 pF
     - 200 / 4
     - 861
   * - MOS capacitors on ibias (CBN, 40 / 4) and in the one-shot (CD, 16 / 8), LVT
     -
     - 309
   * - res_high_po: replica R1R (1.41 / 118.8), RC, RFN, RFC, RFP, one-shot RD
     -
     - 322
   * - reference diode, replica, cascode gate stack, switches and enable logic, 29 transistors
     -
     - 77
   * - sum
     -
     - 5543
   * - times 3.0 for guard rings, dummies and wiring
     -
     - 16630
   * - with the drawn blocks (4118 um2), times 1.1
     -
     - 22820

What was run
------------

Every row of the specification that has a bench is run by ``signoff run signoff/hinlna.toml`` at the five corners, with hinlna_core, hinlna_fb and hinlna_buf extracted (capacitance only) and the bias and enable blocks on their schematics. The gain row is run over ten fixed-seed mismatch samples at tt and the S11 row over thirty. NF is an estimate from ``.noise``. The loop margins come from a Tian loop-break between the follower source and RF with the bench source connected, swept from 1 MHz to 50 GHz, and the smallest margin over every crossing is reported.

The ``model`` bench of the same run fits the Verilog-A model at each corner from the extracted transistors and runs it, as described under Behavioural model, and the iip3 and model_gain rows judge its figures.

Each drawn block also has its own configuration (signoff/hinlna_core.toml, hinlna_fb.toml and hinlna_buf.toml) with zero DRC errors in KLayout and in Magic's full rules, an LVS match, and one row at tt, ss_hot and ff_cold with that block alone extracted.

The shortest bench of each block (ac, noise, loop, wake, pd and headroom) was run once at six crossings of the specification's ranges, outside CI (``make crossings``, doc/crossings.rst). Gain, S11, the loop margins, wake-up, power-down current and MP's headroom hold at every point, and NF misses at five of the six.

Linearity was run on the extracted transistors at the five corners, outside CI: a two-tone at 2.430 and 2.450 GHz (``make twotone``) and single tones at 2.44 GHz from -60 to -30 dBm (``make linearity``). The two-tone intercept reads -13.49 to -17.06 dBm over the corners and -15.33 dBm at tt, and doc/linearity.rst records these runs, the split between the followers and the core, three attempts and the current sweeps.

What was not run
----------------

- The bias and enable blocks are not drawn, so they are simulated from their schematics and their area is the estimate above.
- Resistance is not extracted. The series resistance of the li and metal wiring inside the drawn blocks, estimated at a few ohms in the followers' drains, is not simulated.
- Current density in the drawn wiring is not checked against a rule of the kit. The met2 straps of MB (1.0 um wide for about 1 mA) are the narrowest for their current.
- No noise estimate for a clocked circuit applies, because hinlna contains no clocked circuit.
- No logic bench, logic flow or planted logic fault is built, because hinlna has no clocked logic.
- The tone and start-up benches were not run at the crossings, because the ac and wake benches cover the same blocks in less time.

The rows and parts still open stand in signoff/pending:

.. list-table::
   :header-rows: 1

   * - item
     - state and best figure
   * - nf
     - 5.42 dB at tt, 6.55 dB at ss_hot and 5.99 dB at ff_hot against the 5 dB row, extracted, and 5.16 to 6.64 dB at five of the six crossings. The best of four recorded attempts reads 6.37 dB at ss_hot on the schematic and loses the match there (doc/notes/noise-hot.rst).
   * - iip3
     - The model's two-tone reads -15.17 dBm at tt and -17.02 dBm at its worst, ss_cold, against the -10 dBm row (results table), and ``make twotone`` on the extracted transistors agrees within 0.3 dB (doc/linearity.rst). The best of three recorded attempts reads -10.26 dBm at tt on the schematic, with MF at twice its budget and MP's headroom lost (doc/linearity.rst).
   * - fault-logic
     - Not built, because the macro has no clocked logic for it to live in.

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that the sign-off run applies to a copy of the project before it runs the row that must fail.

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - row that fails
   * - header_stuck
     - the header driver's input is labelled vss, so the header never turns on
     - wake, 1.9 us at every corner, a lower bound (the macro never settles)
   * - replica_two_fingers
     - the replica mirror M1R is drawn with two 5 um fingers instead of three, so MP and M1 are starved (M1 at about 2.1 mA at tt)
     - s11, at tt, ss_cold, ss_hot and ff_cold
   * - pwell_untied
     - the follower's p-well in hinlna_fb is left untied from its source
     - the LVS of hinlna_fb (signoff/hinlna_fb.toml)

The replica fault moves the model's fitted figures. The figures with the fault come from the ``model`` bench run on a copy of the project with the patch applied (``signoff sim signoff/hinlna.toml model --corner tt``, outside CI), and those as designed from the same bench in the sign-off run.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - as designed
     - with replica_two_fingers
   * - tone gain, model (dB)
     - 14.62
     - 11.10
   * - S11, model (dB)
     - -18.55
     - -7.85
   * - NF, model (dB)
     - 5.42
     - 6.57
   * - IIP3, model two-tone (dBm)
     - -15.17
     - -19.96
   * - settled power, model (mW)
     - 8.10
     - 6.37
   * - model gain error (dB)
     - 0.013
     - 0.0004

At ss_hot and ff_cold the starved macro's input is no longer inductive (170 - j7 Ohm and 68 - j40 Ohm at 2.44 GHz), so the bench refuses to fit the model there and fails, as it must for any input that the model's series resistance and inductance cannot hold. Under the fault the ac bench on the same copy (``signoff sim signoff/hinlna.toml ac``) reads S11 of -7.58, -5.91, -4.65, -6.75 and -10.22 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot, and gain of 11.15, 11.84, 10.77, 6.09 and 10.68 dB.

Rows out of reach
-----------------

Noise figure
~~~~~~~~~~~~

NF at ss_hot is set by M1's transconductance at 3 mA (46 mS at ss_hot against 53 mS at tt) and by about 1 pF at rfin, whose input factor multiplies M1's gate-referred noise. A sweep of M1's current at ss_hot on the schematic, recorded in doc/notes/noise-hot.rst, shows what the row would cost. The current was raised first by widening the replica's M1R, which raises MP's current too, and then with R1 shortened as well, so that the extra current bypasses MP.

.. list-table::
   :header-rows: 1

   * - change
     - M1 (mA)
     - NF at ss_hot (dB)
     - M1 above its 3.0 mA budget (mA)
     - extra power at 1.62 V (mW)
   * - M1R wider
     - 3.56
     - 6.01
     - 0.56
     - 0.9
   * - M1R wider
     - 4.13
     - 5.74
     - 1.13
     - 1.8
   * - M1R wider
     - 5.0 to 5.4
     - 5.57
     - 2.0 to 2.4
     - 3.2 to 3.9
   * - M1R wider, R1 shorter
     - 5.2
     - 5.32
     - 2.2
     - 3.6
   * - M1R wider, R1 shorter
     - 6.1
     - 5.14
     - 3.1
     - 5.0
   * - M1R wider, R1 shorter
     - 7.6
     - 5.03
     - 4.6
     - 7.5

Even 7.6 mA in M1, two and a half times the core budget, leaves NF at 5.03 dB, so the 5 dB row at ss_hot needs more than that within this topology. For scale, 4.6 mA more at 1.80 V is 8.3 mW, against the 8.10 mW that the power row reads at tt and its 17 mW limit. For this sweep doc/notes/noise-hot.rst records NF at ss_hot on the schematic only, with no gain, S11 or headroom figure, and no sweep is recorded for tt or ff_hot, where the row is missed too.

IIP3
~~~~

The input intercept is set by the feedback follower MF, which carries the input current of the matched amplifier. With MF replaced by a linear stand-in the intercept rises from -14.4 to -8.9 dBm, and the core alone gives -7.4 dBm (schematic, tt, doc/linearity.rst). MF's current is the lever. Held at its drawn 120 um, MF was run at scaled sink currents, with single tones at tt on the schematic from a copy of the project with the changed follower netlist (``signoff sim`` of the linearity bench at tt, the ac bench at tt and ss_hot and the headroom bench at ss_cold, as doc/linearity.rst records under Runs).

.. list-table::
   :header-rows: 1

   * - MF (mA)
     - IIP3, -40 to -30 dBm (dBm)
     - S11 at tt (dB)
     - S11 at ss_hot (dB)
     - MP margin at ss_cold (V)
     - MF above its 0.49 mA at tt (mA)
     - extra power at 1.80 V (mW)
   * - 0.74
     - -11.79 to -11.97
     - -17.32
     - -15.83
     - 0.047
     - 0.25
     - 0.45
   * - 0.98
     - -10.07 to -10.21
     - -15.21
     - -16.93
     - 0.033
     - 0.49
     - 0.88
   * - 1.23
     - -8.98 to -9.09
     - -14.18
     - -17.61
     - 0.022
     - 0.74
     - 1.33
   * - 1.47
     - -8.33 to -8.42
     - -13.60
     - -18.24
     - 0.012
     - 0.98
     - 1.76

Extraction costs the drawn design about 0.7 dB at tt, so -10 dBm on the transistors would take MF at about 1.2 mA at its drawn width, about 2.5 times its current at tt and 0.7 mA over its 0.5 mA budget, for about 1.3 mW more at 1.80 V. The cost that decides it is MP's headroom. Every millivolt of MF's gate-source drop is taken from MP, and at 1.23 mA MP keeps 0.022 V at ss_cold against the 0.05 V of its row, so about 0.03 V would have to be won back elsewhere on the schematic, and more once extracted. No change recorded in doc/linearity.rst does that. A wider MF at constant current density loads ``out`` and never reaches -10 dBm, and more current in MB moves the intercept by less than 0.1 dB while it costs S11 at ss_hot. The stretch goal of -6 dBm lies above the -7.4 dBm of the core alone, so no change to the followers reaches it.
