hinlna datasheet
================

hinlna is an inductorless resistive-feedback low-noise amplifier hard macro on SKY130 for the 2.40 to 2.48 GHz band of an IEEE 802.15.4 receiver. It takes a 50 Ohm input and drives the input of a mixer. The theory of the shunt feedback match and of the gm-enhanced cascode is given in the dissertation Low-Power CMOS Front-Ends for Wireless Personal Area Networks, chapter 6 (Low-Cost Resistive Feedback RF Circuits), sections 6.2 and 6.3.

Design
------

The input device M1 is an LVT common source with the LVT cascode M2 above it. The boost resistor R1 feeds the node between them from ``vdda`` and carries about half of M1's current or more (see the current split), so the PMOS load MP carries less and adds less noise. RL in series with CL, a 3 pF LVT MOS capacitor, loads the core output ``out``. It gives that node a real part at 2.44 GHz without carrying DC current, which the match needs because MP alone leaves the loop gain almost purely imaginary.

The feedback path is the LVT source follower MF, driven from ``out``, with the resistor RF from its source ``fs`` back to ``rfin``. The loop sets the 50 Ohm input resistance and is DC-coupled, with no series capacitor. No DC current flows in RF, so ``rfin`` sits at ``fs``, the loop biases M1 itself, and ``out`` sits two gate-source drops above ground (VGS1 plus VGSF). MF sits in its own p-well inside a deep n-well, with the p-well tied to its source, so it has no body effect and ``out`` stays low enough for MP to keep its headroom at ss_cold. The kit's Magic technology does not extract the junctions of these wells, so they are carried in spice/hinlna.spice, sized from the drawn wells.

A second follower MB, in its own isolated p-well in the same way, buffers ``out`` into the mixer input at ``rfout`` and keeps the mixer's load off the loop. Both followers sink their current into res_high_po resistors.

The bias block mirrors the 10 uA reference into a replica of M1, M2, R1 and MP and sets the gates of MP (``vbp``) and M2 (``vcas``). The mirror MND to M1R is drawn from 1 um unit fingers, 2 against 18 with a common centroid, and the replica resistor R1R from ten units equal to the four that make R1, so both ratios rest on unit elements. The ratio of MP to the replica diode MPD spans two cells and is not matched in layout. The replica holds M1 at 3.15 mA at tt and at 2.36 to 4.32 mA over the corners (current split below). MOS capacitors of 160 um at L = 4 um decouple both bias lines, which gives 2.3 pF on ``vbp`` (a pfet_01v8 near its threshold) and 4.9 pF on ``vcas`` at the tt operating point.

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
     - M1 LVT common source (480 um in 96 fingers with dummies, every finger contacted at both ends), M2 LVT cascode (100 um), R1 boost resistor (0.68 kOhm in four units), MP PMOS load (200 um at L = 0.15 um), RL (330 Ohm) and CL (3 pF LVT MOS capacitor) at ``out``
     - drawn
   * - hinlna_fb
     - MF LVT follower (120 um) in its own deep n-well and p-well with a guard ring, 1.3 kOhm sink, RF of 150 Ohm
     - drawn
   * - hinlna_buf
     - MB LVT follower (50 um) in its own deep n-well and p-well with a guard ring, 0.9 kOhm sink
     - drawn
   * - hinlna_bias
     - reference diode, replica of M1, M2, R1 and MP on unit elements, cascode gate stack, decoupling of ``vbp`` and ``vcas``, power-down and fast-charge switches
     - drawn
   * - hinlna_pdctl
     - enable buffer, 4800 um header at L = 0.25 um in four arrays of 120 fingers, RC one-shot of about 100 ns, gate drivers, 7 pF on ``vdda``
     - drawn
   * - hinlna_top
     - the five cells placed and joined, pins on the macro edge, LEF abstract
     - drawn

hinlna_top is the macro as drawn, and spice/hinlna_top.spice is its netlist, the five cells with ``fs`` and ``fbk`` joined and nothing else. spice/hinlna.spice wraps the same five cells for the benches and adds what the extracted cells cannot carry: the followers' well junctions sized from the drawn wells, M1's distributed gate resistance (2.4 Ohm), the resistance of the supply straps, and the capacitance of the wiring between the cells, taken from the extracted macro. It keeps ``fs`` and ``fbk`` apart so that the loop bench can break the loop there.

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

Macro
-----

The macro is 194.50 um by 129.92 um, 25270 um2, the outline of the LEF abstract that Magic writes beside the GDS (``make layout``, build/layout/hinlna_top.lef). The enable block lies on the left with the header against the ``vdd`` pin. The core lies to its right at the height of the header's ``vdda`` strip, the bias block above the core turned over so that its pins face down, and the buffer (mirrored) and the follower below the core with their gates on either side of ``out``. The leaves are joined by explicit paths on met3 and met4, and the supplies run on met4 and met5.

.. figure:: layout_top.png
   :width: 600

   hinlna_top, drawn by layout/hinlna_top.tcl (``make layout``, picture by ``make layout-png``).

Pins
~~~~

Every pin is a labelled shape that reaches the macro's edge. The rectangles are those of the LEF abstract, in um from the lower left corner.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - edge
     - rectangle (um)
     - use
   * - rfin
     - met3
     - right
     - 178.845 17.855 194.500 18.855
     - signal, input
   * - ibias
     - met3
     - right
     - 132.540 62.460 194.500 62.760
     - signal, input
   * - rfout
     - met3
     - bottom
     - 110.485 0.000 111.085 18.215
     - signal, output
   * - en
     - met3
     - bottom
     - 13.285 0.000 13.785 13.760
     - signal, input
   * - vdd
     - met4
     - left
     - 0.000 28.180 7.240 90.140
     - power
   * - vss
     - met4
     - bottom
     - 87.420 0.000 187.500 1.320
     - ground

The abstract obstructs each layer only over the extent of the macro's own shapes on it, not over the whole outline. On met5 that is one rectangle, x 63.62 to 142.45 um and y 1.00 to 90.14 um, about 28% of the outline. On nwell, li1 and met1 to met4 the obstructions and pins cover 77 to 87% of the outline, the margins along the edges are open on every layer, and on met2 and met3 so is the strip right of x 179 um. A router that reads the abstract can therefore route over the rest of the macro. On met5 that part lies over the enable block left of x 63.62 um, the bias block above y 90.14 um, and the core, the follower and the ``rfin`` pin right of x 142.45 um. A route there shorts nothing, because the abstract matches the drawn shapes, but it couples to the shapes below it. The figures are read from build/layout/hinlna_top.lef as ``make layout`` writes it, and the leaves' extents from build/layout/hinlna_top.gds.

Integration
~~~~~~~~~~~

- The followers' deep n-wells lie 8.9 um inside the bottom edge and 14.4 um inside the right edge, more than the 6.3 um that a neighbour's deep n-well needs and the 4.5 um that its n-well needs. Every other well of the macro lies at least 7 um inside its edge, so the macro can be abutted on every side.
- The supply must land along the whole of the ``vdd`` pin (62 um of met4), for example on met5 with via4 along its length. Fed from one end, the header's own spine adds up to 0.36 Ohm. ``vss`` lands along the bottom strip.
- The settled supply current is at most 5.83 mA (ff_hot), and the supply straps are sized for 6 mA of DC current. Each rising ``en`` draws an inrush well above the settled current for about the one-shot's 100 ns, while the header charges the 7 pF on ``vdda`` and the fast-charge switches pull ``vbp`` down, so the supply must carry that peak. No run of the project records its peak or its charge. The wake bench writes the supply current but reports only its settled value and the wake-up time, and the wake plot clips the inrush.
- ``rfin`` and ``ibias`` leave on the right edge and ``rfout`` on the bottom edge. ``rfin`` carries the 200 fF pad of the benches outside the macro.

Supply path
~~~~~~~~~~~

The resistance of the drawn supply straps is carried in spice/hinlna.spice, because the extraction holds capacitance only. It is computed from the drawn shapes at the kit's typical sheet and cut resistance (met4 47 and met5 29 mOhm/sq, via2 and via3 3.41 Ohm and via4 0.38 Ohm a cut), and the header's own straps from a resistor network of its drawn straps and stripes. Wiring inside the other leaves is not carried.

.. list-table::
   :header-rows: 1

   * - segment
     - resistance (mOhm)
     - current at ss_cold (mA)
     - drop at ss_cold (mV)
   * - ``vdd`` pin strip and the header's source straps
     - 36
     - 3.90
     - 0.14
   * - the header's drain straps
     - 32
     - 3.90
     - 0.12
   * - met5 strap and drops onto MP's source sheet
     - 104
     - 2.36
     - 0.25
   * - M1's source strap to the ``vss`` pin
     - 134
     - 2.36
     - 0.32
   * - sum, against the budget of 2 mV
     - 306
     -
     - 0.83

The ``mp_headroom`` row at ss_cold runs with these resistors.

Wiring between the cells
~~~~~~~~~~~~~~~~~~~~~~~~

The wire load of each net between the cells, and the coupling between two such nets, is the capacitance of the extracted macro less that of the extracted leaves, net by net (``python -m meas.wiring`` on the netlists that ``signoff extract`` writes). A load includes the capacitance to a leaf's inner nets under a route. spice/hinlna.spice carries each load and each coupling rounded up, and tests/test_wiring.py fails when any of them is more than 2 fF short of the drawn one. Before the macro was drawn the wrapper carried estimates of 30 fF on ``rfin``, 20 fF on ``out``, 30 fF on ``rfout`` and 10 fF each on ``fs`` and ``fbk``. The table omits couplings under 0.3 fF.

.. list-table::
   :header-rows: 1

   * - kind
     - net or pair
     - in spice/hinlna.spice (fF)
     - drawn (fF)
   * - load
     - en
     - 0.0
     - 0.55
   * - load
     - fc
     - 12.0
     - 11.99
   * - load
     - fcb
     - 7.0
     - 6.92
   * - load
     - fs
     - 3.0
     - 2.74
   * - load
     - ibias
     - 7.0
     - 6.46
   * - load
     - out
     - 8.0
     - 7.58
   * - load
     - pd
     - 14.0
     - 13.40
   * - load
     - rfin
     - 18.0
     - 17.02
   * - load
     - rfout
     - 4.0
     - 3.66
   * - load
     - vbp
     - 7.0
     - 6.23
   * - load
     - vcas
     - 5.0
     - 4.78
   * - coupling
     - fc-fcb
     - 10.0
     - 9.59
   * - coupling
     - fc-pd
     - 1.5
     - 1.54
   * - coupling
     - fcb-pd
     - 8.0
     - 7.25
   * - coupling
     - ibias-vcas
     - 0.0
     - 0.36
   * - coupling
     - out-rfin
     - 0.5
     - 0.44
   * - coupling
     - vbp-vcas
     - 2.0
     - 2.03

Current density
~~~~~~~~~~~~~~~

DC current at ff_hot, from the operating point of the headroom bench (``signoff sim signoff/hinlna.toml headroom --corner ff_hot`` with zero-volt meters in each block's supply), against the kit's limits at 90 C from the technology LEF of sky130_fd_sc_hd. The cut counts are read from the drawn GDS. The header's figures come from the resistor network of its drawn straps at 6 mA.

.. list-table::
   :header-rows: 1

   * - path
     - layer
     - width or cuts
     - current (mA)
     - density
     - limit
   * - ``vdd`` pin strip
     - met4
     - 61.96 um
     - 5.83
     - 0.09 mA/um
     - 6.8 mA/um
   * - header straps and stripes
     - met1, met2, met3, met4
     - straps 4.3 um, bands 10.46 um
     - 6.0
     - at most 0.061, 0.040, 0.14 and 0.17 mA/um
     - 2.8, 2.8, 6.8 and 6.8 mA/um
   * - header contacts and vias
     - mcon, via1, via2, via3
     - 6588, 3172, 8720 and 2416 cuts
     - 6.0
     - at most 0.0009, 0.0019, 0.0035 and 0.0059 mA a cut
     - 0.36, 0.29, 0.48 and 0.48 mA a cut
   * - ``vdda`` onto met5 along the header's strip
     - via4
     - 90 cuts
     - 5.83
     - 0.065 mA a cut
     - 2.49 mA a cut
   * - ``vdda`` strap to the core
     - met5
     - 16.8 um
     - 4.32
     - 0.26 mA/um
     - 10.17 mA/um
   * - drops onto MP's source sheet
     - via4, via3, via2
     - 18, 191 and 196 cuts
     - 4.32
     - 0.24, 0.023 and 0.022 mA a cut
     - 2.49, 0.48 and 0.48 mA a cut
   * - MP's sources and R1's upper heads
     - via1
     - 185 and 60 cuts
     - 2.00 and 2.32
     - 0.011 and 0.039 mA a cut
     - 0.29 mA a cut
   * - R1's lower heads, into the cascode node
     - via1
     - 60 cuts
     - 2.32
     - 0.039 mA a cut
     - 0.29 mA a cut
   * - M1's sources onto its source strap
     - mcon, via1
     - 451 and 357 cuts
     - 4.32
     - 0.010 and 0.012 mA a cut
     - 0.36 and 0.29 mA a cut
   * - drops off M1's source strap
     - via2, via3, via4
     - 384, 385 and 22 cuts
     - 4.32
     - 0.011, 0.011 and 0.20 mA a cut
     - 0.48, 0.48 and 2.49 mA a cut
   * - ``vss`` sheet and column
     - met5
     - 12 um and 16 um
     - 4.32
     - 0.36 and 0.27 mA/um
     - 10.17 mA/um
   * - ``vss`` column onto the bottom strap
     - via4
     - 36 cuts
     - 4.32
     - 0.12 mA a cut
     - 2.49 mA a cut
   * - followers' ``vdda``, column and strap
     - met4, met5
     - 5 um and 2.6 um
     - 1.41
     - 0.28 and 0.54 mA/um
     - 6.8 and 10.17 mA/um
   * - follower ``vdda`` drops
     - via2, via3, via4
     - MF 24, 24 and 2, MB 22, 20 and 2 cuts
     - MF 0.52, MB 0.89
     - at most 0.045, 0.045 and 0.45 mA a cut
     - 0.48, 0.48 and 2.49 mA a cut
   * - follower drain straps
     - met2, via1
     - 1.0 um, MF 26 and MB 12 cuts
     - MF 0.52, MB 0.89
     - at most 0.89 mA/um and 0.074 mA a cut
     - 2.8 mA/um and 0.29 mA a cut
   * - follower source straps onto the sink heads
     - met2, via1
     - 1.0 um and 80 cuts a head
     - MF 0.52, MB 0.89
     - at most 0.89 mA/um and 0.011 mA a cut
     - 2.8 mA/um and 0.29 mA a cut
   * - sink heads
     - mcon
     - 56 cuts a head
     - MB 0.89
     - 0.016 mA a cut
     - 0.36 mA a cut
   * - sinks' grounded heads to the ``vss`` rail
     - met1
     - 1.98 um, rail 0.37 um
     - MF 0.52, MB 0.89
     - at most 0.45 mA/um, rail 2.4 mA/um
     - 2.8 mA/um

The tightest figure is MB's ``vss`` rail, 0.37 um of met1 at 2.4 mA/um against 2.8, where the rail carries the sink current to the drop at its end. li and the contacts to diffusion and poly are not listed, because the technology LEF gives no limit for them.

Results
-------

.. include:: results.rst

The mark column names the netlist that each figure was simulated on (extracted, schematic or model), and the met column judges the worst figure against the specification's limit. A row with no mark has no figure yet and stands in signoff/pending.

Current split
~~~~~~~~~~~~~

The settled current of each block, in mA, from an ngspice ``op`` of the headroom bench's deck at each corner with the five leaves extracted, the well junctions, the gate resistance, the supply straps and the wiring of spice/hinlna.spice, and a zero-volt meter in each block's supply (``build/venv/bin/python doc/current_split.py``). The current of MP and M2 is summed over M2's extracted fingers, and R1's is the core's less that. The buffer's share includes the mixer load.

.. list-table::
   :header-rows: 1

   * - block (budget at tt)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - core, M1 (3.0 mA)
     - 3.15
     - 2.36
     - 2.96
     - 3.42
     - 4.32
   * - of which R1
     - 1.80
     - 1.40
     - 1.42
     - 2.31
     - 2.32
   * - of which MP and M2
     - 1.35
     - 0.96
     - 1.54
     - 1.11
     - 2.00
   * - follower, MF (0.5 mA)
     - 0.49
     - 0.49
     - 0.43
     - 0.58
     - 0.52
   * - buffer, MB (1.0 mA)
     - 0.91
     - 0.96
     - 0.83
     - 1.03
     - 0.89
   * - bias (0.1 mA)
     - 0.100
     - 0.092
     - 0.094
     - 0.106
     - 0.109
   * - supply
     - 4.65
     - 3.90
     - 4.32
     - 5.13
     - 5.83

The replica tracks M1's current within the corners' spread of MP against its diode. At L = 0.15 um MP follows the replica diode MPD less closely where its source-drain voltage is large, because MPD sits at about 0.9 V of source-drain voltage against MP's 0.55 V, so M1 carries 2.36 mA at ss_cold and 4.32 mA at ff_hot. M2 carries 0.96 mA at ss_cold and 1.11 mA at ff_cold, less than the 1.3 mA first planned for the cascode pole, and the loop gain margin still meets its row with the blocks extracted (see the results table).

Behavioural model
-----------------

model/hinlna.va is a Verilog-A model of the macro for receiver-level simulation, where the transistors would be too slow for long records. ``make`` compiles it with OpenVAF into build/model/hinlna.osdi, which ngspice loads with ``pre_osdi``. It has the macro's six pins and holds the input impedance, the gain with one pole (or two equal poles), a cubic term with its phase, the input-referred noise and the enable settling. Its parameters are fitted at each corner from the transistors of that corner, so a model card belongs to one corner.

The model is built from these equations, with :math:`a` the enable state, :math:`x` the signal at rfin and :math:`\omega_c` the carrier:

.. math::

   \tau_w \frac{da}{dt} + a = \tfrac{1}{2}\left(1 + \tanh\frac{V_{en} - \theta V_{dd}}{w}\right)

   V_{rfin} - a V_{in} = R_{in} I_{in} + L_{in} \frac{dI_{in}}{dt}

   x = V_{rfin} - a V_{in} + v_n, \qquad x_q = \frac{1}{\omega_c} \frac{dx}{dt}

   y = x + c \left(x^2 + x_q^2\right) \left(x \cos\varphi + x_q \sin\varphi\right)

   \left(1 + \frac{s}{\omega_p}\right) v_p = -A\, a\, y, \qquad \left(1 + \frac{s}{\omega_2}\right) v_2 = v_p

   I_{out} = G_{out} \left(a V_{out} + v_2 - V_{rfout}\right) - C_{out} \frac{dV_{rfout}}{dt}, \qquad I_{dd} = a I_q + G_{out} \left(a V_{out} + v_2 - V_{rfout}\right)

For a tone of amplitude :math:`X` at rfin at the carrier, :math:`x^2 + x_q^2` is :math:`X^2` and :math:`x \cos\varphi + x_q \sin\varphi` is the tone turned by :math:`\varphi`, so the gain changes by the factor :math:`1 + c X^2 e^{j\varphi}`. The cubic term keeps the phase of the change, which on the transistors lies 70 to 100 degrees from the compressive direction (doc/linearity.rst), and its input intercept is :math:`1/\sqrt{c}` in rfin amplitude. The output current is drawn from vdd, so the mixer load's current is a supply current as it is on the transistors.

Fitting
~~~~~~~

The ``model`` bench of signoff/hinlna.toml (meas/model.py, decks in benches/model/) runs at every corner of the sign-off run. It simulates the macro with the five leaves extracted, in the bench's source and load, with zero-volt meters at rfin, rfout and ibias. It fits the parameters as follows.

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
   * - ``gain``, ``pole_frequency``, ``second_pole_frequency``
     - the loaded gain from rfin to rfout at 2.44 GHz, referred to the open-circuit output through the output admittance and the measured load, whose phase sets the pole. Where it lags by more than 90 degrees, two equal poles share it, and otherwise ``second_pole_frequency`` is 0 and :math:`v_2 = v_p`
   * - ``input_noise``
     - the output noise at 2.44 GHz from .noise with a noiseless source, over the loaded gain
   * - ``cubic``, ``cubic_angle``
     - the complex change of rfout against the source EMF between single tones at 2.44 GHz of -40 and -36 dBm on one fixed time grid, divided by the change of the squared rfin amplitude
   * - ``wake_time_constant``
     - the transistors' wake-up time over ln 50, the 2% band of the wake bench

The change is taken against the source EMF and not against rfin, because distortion in the follower MF also moves rfin and would cancel from rfout over rfin. MF carries 1.5 to 2.2 times the source current, because RF also charges the capacitance at rfin, so the bench reads MF's own channel current, summed over its extracted fingers, and fails if its swing at the fit level exceeds half of its bias. At -36 dBm it swings 29 to 36% over the corners. Where the fitted input reactance is negative, the input takes a series capacitance (``input_capacitance``, with 1 kOhm across it to keep rfin's DC level), so a slightly capacitive input no longer stops the fit. The bench also fails if the gain's phase fits neither one pole nor two equal poles, or if any simulation fails.

It then runs the fitted model in the same source and load: an ac run and .noise, the same single tones and one at -30 dBm, a two-tone at 2.430 and 2.450 GHz of -30 dBm each over a 100 ns frame after 20 ns, and the wake run. It prints ``model.gain_error_db``, the difference between the model's and the transistors' tone gain from rfin to rfout at -40 dBm, which the model_gain row holds to 0.5 dB, and ``model.iip3_dbm`` from the two-tone FFT, which the iip3 row judges. The tables below are written by ``make results`` from the model bench's runs, which their first line names.

.. include:: model.rst

The fit matches the transistors' small-signal behaviour at 2.44 GHz exactly, so the gain error measures the model's own transient behaviour, and the NF and the settled power of the model repeat the transistors' by construction, which checks the fit and nothing more. Where the output susceptance is negative (ss_cold, -45 uS), ``output_capacitance`` is set to 0 and the unloaded gain takes up the difference, so the loaded gain stays exact, and the bench prints a note. Away from the carrier the one pole and the series inductance are approximations, and the model's S11, whose highest point lies at a band edge, reads within 0.5 dB of the transistors' at every corner. The model's two-tone intercept agrees with ``make twotone`` on the transistors (doc/linearity.rst) within 0.3 dB at every corner.

The model holds one corner's behaviour and has no temperature or supply dependence of its own. It is unilateral, so the load at rfout does not reach rfin. Its nonlinearity is of third order only and does not depend on level. At -30 dBm MF already swings 59 to 70% of its bias, and the transistors' single-tone intercept there moves by up to 0.2 dB from the fitted one while the model's does not (model tables below). Above that level the followers leave their bias and the model no longer holds. Its noise is a white source in series with the input, fitted at 2.44 GHz. In power-down it draws no current and drives rfout low through its output conductance, and it models neither the power-down leakage nor the start-up from a supply ramp.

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

.. figure:: layout_bias.png
   :width: 450

   hinlna_bias, drawn by layout/hinlna_bias.tcl (``make layout``, picture by ``make layout-png``).

.. figure:: layout_pdctl.png
   :width: 450

   hinlna_pdctl, drawn by layout/hinlna_pdctl.tcl (``make layout``, picture by ``make layout-png``).

Area
----

The areas are the bounding boxes that the sign-off run of each cell reports (CELL.area_um2 in ``signoff run signoff/CELL.toml``). The macro's outline is that of its LEF abstract and holds the deep n-wells' keep-out as margin.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
   * - hinlna_core
     - 2283
   * - hinlna_fb
     - 1045
   * - hinlna_buf
     - 605
   * - hinlna_bias
     - 4142
   * - hinlna_pdctl
     - 6370
   * - hinlna_top, 194.50 um by 129.92 um
     - 25269

The leaves take 14445 um2 of the outline. The rest is the 7 um margin along the edges, the channels under and over the core, and the space above the enable block, which the header's height leaves beside the bias block.

What was run
------------

Every row of the specification that has a bench is run by ``signoff run signoff/hinlna.toml`` at the five corners, with the five leaves extracted (capacitance only) and spice/hinlna.spice adding the well junctions, M1's gate resistance, the supply straps and the wiring taken from the extracted macro. The gain row is run over ten fixed-seed mismatch samples at tt and the S11 row over thirty. NF is an estimate from ``.noise``. The loop margins come from a Tian loop-break between the follower source and RF with the bench source connected, swept from 1 MHz to 50 GHz, and the smallest margin over every crossing is reported.

The ``model`` bench of the same run fits the Verilog-A model at each corner from the extracted transistors and runs it, as described under Behavioural model, and the iip3 and model_gain rows judge its figures.

Each drawn block also has its own configuration (signoff/hinlna_core.toml, hinlna_fb.toml, hinlna_buf.toml, hinlna_bias.toml and hinlna_pdctl.toml) with zero DRC errors in KLayout and in Magic's full rules, an LVS match, and one row at tt, ss_hot and ff_cold with that block alone extracted. The followers' configurations also run the wells bench, which counts floating well nodes in the extracted block and compares the junction sizes in spice/hinlna.spice with the drawn wells. signoff/hinlna_top.toml extracts the whole macro as one cell, checks its LEF abstract, and runs the gain row on it. That flat extraction holds neither the ``fs`` junction beyond Magic's well overlap nor M1's gate resistance, which together cost about 0.2 dB of gain, so S11 is judged in signoff/hinlna.toml only.

The figures below come from runs on the design before the bias and enable blocks and the macro were drawn, and were not repeated on the drawn macro. The shortest bench of each block (ac, noise, loop, wake, pd and headroom) was run once at six crossings of the specification's ranges, outside CI (``make crossings``, doc/crossings.rst). Gain, S11, the loop margins, wake-up, power-down current and MP's headroom hold at every point, and NF misses at five of the six.

Linearity was run on the extracted transistors at the five corners, outside CI: a two-tone at 2.430 and 2.450 GHz (``make twotone``) and single tones at 2.44 GHz from -60 to -30 dBm (``make linearity``). The two-tone intercept reads -13.49 to -17.06 dBm over the corners and -15.33 dBm at tt, and doc/linearity.rst records these runs, the split between the followers and the core, three attempts and the current sweeps.

What was not run
----------------

- Resistance is not extracted. The supply straps of the macro and M1's gate resistance are carried in spice/hinlna.spice, but the series resistance of the signal nets, and of the li and metal wiring inside the leaves, is not simulated.
- Current density is checked by the table under Macro, by hand from the drawn cut counts, and by no rule of the kit in CI.
- Antenna rules are not run, and no ESD protection is part of the macro; the pads' protection is the integrator's.
- Latch-up tap distances are not checked by a rule. Every transistor has its own guard ring.
- The range crossings and the transistor linearity runs were not repeated on the drawn macro.
- No noise estimate for a clocked circuit applies, because hinlna contains no clocked circuit.
- No logic bench, logic flow or planted logic fault is built, because hinlna has no clocked logic.
- The tone and start-up benches were not run at the crossings, because the ac and wake benches cover the same blocks in less time.

The rows and parts still open stand in signoff/pending:

.. list-table::
   :header-rows: 1

   * - item
     - state and best figure
   * - nf
     - 5.52 dB at tt, 6.72 dB at ss_hot and 6.04 dB at ff_hot against the 5 dB row, extracted with the gate resistance and the drawn wiring (results table). Out of reach: the three recorded attempts (NF attempt 1 to 3) read at best 6.37 dB at ss_hot on the schematic and lose the match there.
   * - iip3
     - The model's two-tone reads -15.03 dBm at tt and -17.20 dBm at its worst, ss_cold, against the -10 dBm row (results table). On the second cut ``make twotone`` on the extracted transistors agreed with the model within 0.3 dB (doc/linearity.rst). Out of reach: the three recorded attempts (IIP3 attempt 1 to 3) read at best -10.26 dBm at tt on the schematic, with MF at twice its budget and MP's headroom lost.
   * - fault-logic
     - Not built, because the macro has no clocked logic for it to live in.

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that the sign-off run applies to a copy of the project before it runs the row that must fail. Every fault is caught in the runs named in the last column.

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - row that fails, and the run
   * - header_stuck
     - the header driver's input is tied to vss in the schematic and in the drawn enable block, so the header never turns on
     - wake, 1.9 us at every corner, a lower bound (the macro never settles); signoff/hinlna.toml
   * - replica_two_fingers
     - the replica mirror M1R keeps twelve of its eighteen unit fingers, in the schematic and in the drawn bias block, so MP and M1 are starved
     - s11, -4.73 dB at ss_hot and outside the row at two of the five corners; signoff/hinlna.toml
   * - kit_diode_rs_step and kit_diode_rs_op
     - the kit's pw2dn and ps2dn models are restored with their series resistance, which breaks ngspice's current balance at the well junctions
     - settled_step, 0.46% at ss_cold, and settled_op, 0.40% at tt, both outside the row at every corner; signoff/hinlna.toml
   * - pwell_untied
     - the follower's p-well in hinlna_fb is left untied from its source
     - the LVS of hinlna_fb; signoff/hinlna_fb.toml
   * - nwell_untied
     - the followers' n-well ring loses its tap to vdda in layout/draw.tcl, which leaves the deep n-well floating while DRC and LVS pass
     - floating_wells, 1 at every corner; signoff/hinlna_fb.toml and hinlna_buf.toml
   * - junction_stale
     - the well junctions in spice/hinlna.spice are put back to the sizes of an earlier well
     - well_junctions, 541% (fb) and 1641% (buf); signoff/hinlna_fb.toml and hinlna_buf.toml
   * - out_load_low
     - the wire load on ``out`` in spice/hinlna.spice falls from 8 fF to 3 fF
     - the wiring test, tests/test_wiring.py, which reports ``out`` short

The replica fault moves the model's fitted figures. The figures below, with the fault and as designed, come from the ``model`` bench run at tt on the second cut, before the replica was redrawn on unit fingers (``signoff sim signoff/hinlna.toml model --corner tt``, outside CI), and were not repeated on the drawn macro.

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

Under the fault the model bench completes at every corner on the drawn macro (``signoff sim signoff/hinlna.toml model --corner CORNER`` on a copy of the project with the patch applied, outside CI). The starved macro's gain lags by more than 90 degrees at ss_cold and ss_hot, so two equal poles are fitted there (2.33 and 2.44 GHz). The model's gain error reads 0.0037, 0.0038, 0.0030, 0.0010 and 0.0060 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot, and its S11 -8.79, -6.04, -4.92, -13.17 and -13.55 dB against the transistors' -8.50, -5.82, -4.73, -12.71 and -13.12 dB. On the second cut the ac bench under the fault (``signoff sim signoff/hinlna.toml ac``) read S11 of -7.58, -5.91, -4.65, -6.75 and -10.22 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot, and gain of 11.15, 11.84, 10.77, 6.09 and 10.68 dB. On the drawn macro the sign-off run's fault check reads S11 of -4.73 dB at ss_hot under the fault.

Rows out of reach
-----------------

Noise figure
~~~~~~~~~~~~

The sign-off run reads NF of 6.72 dB at ss_hot on the drawn macro, 0.17 dB above the second cut, which the gate resistance and the drawn wiring account for. The analysis below was made on the second cut. NF at ss_hot is set by M1's transconductance at 3 mA (46 mS at ss_hot against 53 mS at tt) and by about 1 pF at rfin, whose input factor multiplies M1's gate-referred noise. A sweep of M1's current at ss_hot on the schematic, recorded in doc/notes/noise-hot.rst, shows what the row would cost. The current was raised first by widening the replica's M1R, which raises MP's current too, and then with R1 shortened as well, so that the extra current bypasses MP.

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
