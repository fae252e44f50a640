Series resistance of the kit's well diodes
==========================================

The settled supply current of the wake bench moved with the largest time step. On the first cut at tt it read 4.552 mA with a 20 ns step, 4.440 mA with 1 ns, 4.516 mA with 0.1 ns and 4.392 mA with 0.02 ns, against 4.582 mA at the operating point. The follower currents moved with it, while ``fs`` and ``rfin`` stayed put.

The cause is the kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn`` (and ``..._ps2dn``), whose ``rs = 900e-12`` is divided by the instance area. At a few hundred square microns that leaves a series resistance near 1.5 pOhm, a conductance near 1e12 S. In double precision the current balance at a node that carries such a branch holds only to about 2^-14 A, and ngspice accepts the solution because the node voltages have stopped moving. Tens of microamperes then go missing at ``fs`` and ``rfout``, and the amount follows the step, the integration order and the matrix ordering.

The well junctions now use ``hinlna_pw2dn`` and ``hinlna_ps2dn``, copies of the kit's two subcircuits without the ``rs`` line. ``make`` writes them into build/spice/hinlna_diodes.spice from the PDK with spice/norsdiode.awk, which fails if it finds no single ``rs`` line to drop, and every configuration includes that file. Every bench was run again on the corrected operating point.

The ``settled`` bench keeps the check. It reads the supply current at the operating point and at the end of two wake runs whose largest steps are 1 ns and 10 ns, and the rows ``settled_step`` and ``settled_op`` hold them at every corner, both at most 0.01%, so that the kit's models restored (the planted faults kit_diode_rs_step and kit_diode_rs_op) fail them. With the copies the design reads at most 3.1e-5% at tt. On the second cut at tt (``signoff sim signoff/hinlna.toml settled --corner tt``) all three read 4.4953 mA with the copies. With the kit's own models put back into spice/hinlna.spice for one run, the same bench read 4.490 mA and 4.498 mA at the two steps and 4.509 mA at the operating point.
