hinlna datasheet
================

hinlna is an inductorless resistive-feedback LNA for the 2.40 to 2.48 GHz IEEE 802.15.4 band on SKY130. Its input is matched to 50 Ohm by a DC-coupled shunt feedback loop through an LVT source follower in its own isolated p-well, and a second follower drives the mixer input. The results table is kept in the README, with the run that made each figure.

Pins
----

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
     - RF input. The pad and a coupling capacitor of 10 pF are outside the macro.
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
     - Supply. The header switch feeds the internal rail vdda from it.
   * - vss
     - ground
     - inout
     - 0 V
     - Ground and substrate.

Conditions
----------

Figures are taken with a 50 Ohm source through 10 pF, 200 fF of pad capacitance at rfin, the mixer load at rfout, 10 uA into ibias from a separate supply through 10 MOhm in parallel with 1 pF, and en driven through 1 kOhm with a 200 ps edge. Gain is taken from rfin to rfout. The corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with high resistors and capacitors at ss and low ones at ff.

Blocks
------

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - view
     - area (um2)
   * - hinlna_core
     - M1 LVT common source (480 um in 96 fingers with dummies), M2 LVT cascode (100 um), R1 boost resistor (0.7 kOhm), MP PMOS load (200 um at L = 0.15 um), RL (330 Ohm) and CL (3 pF LVT MOS capacitor) at out
     - drawn
     - 2468
   * - hinlna_fb
     - MF LVT follower (120 um) in its own deep n-well and p-well with a guard ring, 1.3 kOhm sink, RF of 150 Ohm
     - drawn
     - 1045
   * - hinlna_buf
     - MB LVT follower (50 um) in its own deep n-well and p-well with a guard ring, 0.9 kOhm sink
     - drawn
     - 605
   * - hinlna_bias
     - reference diode, replica of M1, M2, R1 and MP, cascode gate stack, 8 pF on vbp and vcas, power-down and fast-charge switches
     - schematic
     -
   * - hinlna_pdctl
     - enable buffer, 4800 um header at L = 0.25 um, RC one-shot of about 100 ns, gate drivers, 7 pF on vdda
     - schematic
     -

The areas are the drawn cells' bounding boxes as the sign-off run reports them (CELL.area_um2). The bias and enable blocks are not drawn, so the macro's area is not known yet.

Current split
-------------

The table gives the settled current of each block from the operating point of the schematic (the well junctions sized from the drawn wells, the wire loads between the blocks as in spice/hinlna.spice), read by device in an ngspice ``op`` of the ac deck at each corner. The buffer's share includes the mixer load, and the bias share is the supply current less the other three.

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
   * - supply (mA)
     - 4.48
     - 3.90
     - 4.26
     - 4.81
     - 5.46

The replica holds M1 at 3.0 mA at tt. At L = 0.15 um the load MP follows the replica diode less closely where its source-drain voltage is large, so M1 carries 4.0 mA at ff_hot. M2 carries 0.81 mA at ff_cold, less than the 1.3 mA that the plan first set for the cascode pole, and the loop still keeps 14.7 dB of gain margin there with the blocks extracted.

What was run
------------

Every row of the specification that has a bench is run by ``signoff run signoff/hinlna.toml`` at all five corners, with hinlna_core, hinlna_fb and hinlna_buf extracted (capacitance only) and the bias and enable blocks on their schematics. The gain row runs over ten fixed-seed mismatch samples at tt and the S11 row over thirty. Each drawn block also has its own configuration (signoff/hinlna_core.toml, hinlna_fb.toml and hinlna_buf.toml) with zero DRC errors in KLayout and Magic's full rules, an LVS match and one row with that block alone extracted. The loop margins come from a Tian loop-break between the follower source and RF with the bench source connected, swept from 1 MHz to 50 GHz. NF is an estimate from .noise. The range crossings are recorded in doc/crossings.rst, and the transistor two-tone and single-tone linearity runs in doc/linearity.rst.

What was not run
----------------

The Verilog-A model, its two-tone IIP3 run and its agreement with the transistors are not built. The bias and enable blocks are not drawn. Resistance is not extracted, so the series resistance of the li and metal wiring inside the drawn blocks (estimated at a few ohms in the followers' drains) is not simulated. Current density in the drawn wiring is not checked against a rule of the kit: the met2 straps of MB (1.0 um for about 1 mA) are the narrowest for their current. The items still open stand in signoff/pending.
