Design review
=============

The plan was reviewed before design work against the requirements, by working concrete cases through it at the worst corner. The table keeps each fault that held for the plan, its fix, and the test or run that covers it. Findings R1 to R7 come from the first review, R8 and R9 from a second one, R10 to R16 from the review of the first cut on transistors, R17 to R21 from the review of the plan's revisions, R22 to R32 from the review of the second cut and the model, and R33 to R42 from the review of the plan after them. Figures quoted under "covered by" are the ones reported in the README results table, from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - With only the PMOS current source at ``out`` the loop gain at 2.44 GHz is nearly imaginary, so S11 cannot reach -8 dB at tt.
     - high
     - RL (330 Ohm res_high_po) in series with CL (a 3 pF LVT MOS capacitor) at ``out`` sets the real part without DC current. RF is sized with 1/gm of the follower included.
     - The s11 row at every corner and the loop rows. Met at every corner with the core, follower and buffer extracted.
   * - R2
     - The gain chain misses 10 dB at ss_hot because M2 starves, R1's current falls and the buffer has body effect.
     - high
     - The replica holds M1 at 3 mA over corners. R1 takes about half of the core current, M2 keeps at least 1.3 mA, and MB sits in its own p-well tied to its source.
     - The gain and tone rows at ss_hot, run first. Both are met at ss_hot with the core, follower and buffer extracted.
   * - R3
     - The noise budget was summed in dB and left out the input factor, the follower and sink terms and the device temperature.
     - high
     - The budget is summed as a linear noise factor. The resistive pad test proves the NF measurement. The circuit still misses 5 dB at ss_hot, so the row stays open.
     - The nf row at every corner, ss_hot first, and the pytest cases of a 3 dB and a 6 dB pad. Open at tt, ss_hot and ff_hot, listed in ``signoff/pending``.
   * - R4
     - A two-tone record of 243.5 cycles puts every tone half a bin off, so a true -10 dBm intercept reads near -24 dBm.
     - high
     - Tones at 2.430 and 2.450 GHz over whole 100 ns periods, and an FFT that refuses a tone off its bin.
     - meas/twotone.py and its pytest cases (a synthetic intercept within 0.5 dB with the tones either way round, a tone off its bin refused), run by ``make twotone`` on the transistors and by the ``model`` bench on the fitted model at every corner of the sign-off run. Mutations of a factor of 2, a swapped sign and swapped tones each fail a case.
   * - R5
     - The follower's 0.5 mA sink cuts off near -22 dBm, so -30 dBm tests clip.
     - medium
     - The tone bench runs one tone per run at -40 dBm. The cubic fit uses -40 and -33 dBm (revised by R20 from -27 dBm), and the model bench fails if the peak input current at the fit level exceeds 0.2 mA. A transistor two-tone at ss_cold is a make target outside CI.
     - The tone rows, the ``model`` bench (at most 157 uA at ff_cold), and ``make twotone`` at -36 dBm per tone at every corner, recorded in doc/linearity.rst.
   * - R6
     - A macro that never turns on is flat from the first sample, so wake and start-up read near zero and pass.
     - medium
     - ``meas.settle`` prints a figure only when the settled state is active (at least 3.5 mA, rfout between 0.3 and 0.8 V, last tenth flat within 1%).
     - The pytest cases of a run that never becomes active, and the planted fault tests/faults/header_stuck.patch, which the sign-off run catches on the wake row (1.9 us, a lower bound, at every corner).
   * - R7
     - Gain margin near 9 dB at ff_cold when M2 carries only 1 mA.
     - medium
     - M2 keeps at least 1.3 mA at every corner through the current split of R2.
     - The loop_gain_margin row, run at ff_cold first. Met at every corner with the core, follower and buffer extracted, though M2 carries 0.81 mA at ff_cold.
   * - R8
     - An IIP3 fit of rfout against rfin misses the follower's own distortion and the quadrature part of the cubic term, so the row can pass on an amplifier that misses -10 dBm.
     - high
     - The model's cubic term is fitted from the complex change of rfout against the source EMF, in magnitude and angle, and the model carries the angle through a quadrature copy of its input.
     - tests/test_model.py, whose shunt feedback loop has its only distortion in the follower: the fit returns the built intercept within 0.1 dB and its angle, and a linear loop gives no cubic term. The ``model`` bench's two-tone agrees with ``make twotone`` on the transistors within 0.3 dB at every corner.
   * - R9
     - The noise budget takes MP at about 5 mS and leaves out the buffer, while MP near 17 mS and MB give NF near 5.2 dB at ss_hot.
     - high
     - Held on the transistors. R1 carries about half of the core current, which lowers MP's current and gm. NF at ss_hot is still above 5 dB, so the row is open.
     - The nf row at ss_hot. Open, listed in ``signoff/pending`` with its figure.
   * - R10
     - The settled supply current of the wake bench moved with the largest time step (4.392 to 4.552 mA at tt against 4.582 mA at the operating point), because the kit's pw2dn and ps2dn models leave about 1.5 pOhm of series resistance and ngspice's current balance then holds only to about 2^-14 A.
     - high
     - The well junctions use copies of the kit's models without ``rs``, written by ``make`` from the PDK (doc/notes/well-diode-rs.rst). Every bench was run again.
     - The ``settled`` bench and its rows ``settled_step`` (two largest steps, 1 and 10 ns, within 0.5%) and ``settled_op`` (within 2% of the operating point) at every corner.
   * - R11
     - NF at ss_hot is set by M1's gm at a fixed 3 mA and by about 1 pF at rfin (6.19 dB in the first cut).
     - high
     - No fix within the topology and the 3 mA budget. Four recorded attempts and a current sweep are in doc/notes/noise-hot.rst. Even 7.6 mA in M1 gives 5.03 dB at ss_hot. The larger load needed for R13 and R19 also raised NF at tt above 5 dB.
     - The nf row at every corner and at the crossings. Open, listed in ``signoff/pending`` with its best figure.
   * - R12
     - The pole at ``out`` left little real loop gain at 2.44 GHz, so S11 read -5.15 dB at ss_hot, -7.84 dB at the fs crossing and -8.13 dB in the worst of 30 mismatch samples.
     - high
     - Less capacitance at ``out`` and ``fs``: MB 50 um, the follower wells drawn at 94 and 46 um2 instead of the 600 and 800 um2 first estimated, and RF 1.8 um long (doc/notes/sshot-match.rst).
     - The s11 row at every corner, the ``s11_mismatch`` row (30 fixed-seed samples at tt), the s11 row of signoff/hinlna_fb.toml with the follower extracted, and the fs crossing in doc/crossings.rst.
   * - R13
     - MP left saturation at ss_cold (Vds - Vdsat = -0.048 V), which cut the loop gain at 1 MHz from 45 to 19.
     - medium
     - MP 240 um at L = 0.15 um, a 3200 um header, MF 120 um and R1 11 um long (doc/notes/headroom.rst).
     - The ``mp_headroom`` row at ss_cold (at least +0.05 V), read by the ``headroom`` bench from a probe of MP's size at MP's bias, so that it holds on the extracted core too.
   * - R14
     - The followers set an input intercept near -18.5 dBm, against the -10 dBm row that the model must meet.
     - high
     - No fix within the budgeted follower and buffer currents and MP's headroom. MF sets the intercept (-8.9 dBm with MF linear, -7.4 dBm for the core alone). Three recorded attempts and a current sweep are in doc/linearity.rst; the best, -10.26 dBm at tt, takes MF to 0.98 mA and MP's margin at ss_cold to 0.033 V.
     - ``make linearity`` and ``make twotone`` at every corner, recorded in doc/linearity.rst (-13.49 to -17.06 dBm on the extracted blocks), and the model's iip3 row (-13.37 to -17.02 dBm), open and listed in ``signoff/pending`` with its attempts.
   * - R15
     - Claims that the circuit did not hold: M2's current at ff_cold, M1's current over corners, the buffer's 1.028 mA, vbp pushed 0.37 V below vss at power-down, and nfet_01v8 MOS capacitors.
     - medium
     - The current split at every corner is recorded in doc/datasheet.rst and the size comments quote simulated values. A switch (SP) holds vbp at vdda as vdda collapses (doc/notes/vbp-power-down.rst). Every MOS capacitor is nfet_01v8_lvt or pfet_01v8.
     - The pd and wake benches at every corner, and the figures of the datasheet, each naming its run.
   * - R16
     - Worst-value picks that no test could catch: S11 from the upper band edge alone, the last tone, the largest phase margin, a swapped band edge in the settling time.
     - medium
     - Test cases with the worst value at the low edge and inside the band, the lowest tone first and last, two crossings in both orders, and a settling band crossed between samples.
     - Those pytest cases, and tests/test_mutations.py, which applies each mutation to a copy of meas/ and requires its test to fail.
   * - R17
     - The followers' well junctions never reach the extracted netlists, because the kit's Magic technology extracts no pw2dn and ps2dn only under the photodiode marker.
     - high
     - A deep n-well test cell showed that signoff cannot match the junctions (doc/notes/well-junction.rst). The junctions are carried one level up in spice/hinlna.spice, sized from the drawn wells, and Magic's linear well overlap counts a second time.
     - lvs of hinlna_fb and hinlna_buf, and the capacitance at ``fs`` and ``rfout`` recorded in doc/notes/well-junction.rst.
   * - R18
     - A gm-holding bias has no reference to hold gm against, so raising M1's current at the slow and hot corners was no fix for S11 at ss_hot.
     - high
     - S11 at ss_hot is closed at the budgeted current (R12). The split at every corner is recorded.
     - The s11 row at ss_hot on the extracted netlists.
   * - R19
     - The match and linearity levers raise ``out``, where MP was already in triode at ss_cold.
     - high
     - The margin is an own row, and every change to the followers and to M1 was run against it (R13).
     - The ``mp_headroom`` row at ss_cold.
   * - R20
     - The cubic-fit levels collided with the follower's cut-off, and -40 dBm implies nothing about a -10 dBm intercept.
     - medium
     - Levels are chosen by the followers' current swing (at most half of their bias), against a low-level run on the same time grid, with a linear circuit proving the floor.
     - ``make linearity`` and ``make twotone``, the ``model`` bench's check of the input current at its fit level, and the pytest cases of a linear circuit and a linear loop whose change reads zero within the floor.
   * - R21
     - Dropping the drawn blocks' wire loads would remove routing between blocks that no extraction holds.
     - medium
     - Only the loads on ``fs`` and ``fbk``, which lie wholly inside the drawn follower, were dropped. The loads on ``out``, ``rfin`` and ``rfout`` stay, re-estimated from the placement of the drawn blocks.
     - The extracted rows of signoff/hinlna.toml.
   * - R22
     - The noise breakdown added densities in V/sqrt(Hz), so it gave M1 0.87 and the bias network 0.33 of F - 1 at ss_hot, and the fourth NF attempt went after a bias share that was never there.
     - medium
     - Shares are squared before they are added and scaled to F - 1, and the table in doc/notes/noise-hot.rst is regenerated from squared densities.
     - The pytest case in tests/test_noise.py with two known noise sources that must add in power, and the regenerated table.
   * - R23
     - M1's gate resistance reached no bench: the kit's model has none and extraction is capacitance only, and each 5 um finger was contacted at one end.
     - high
     - Every finger of M1 is contacted at both ends (poly bands with a contact over each gate, m3 bars fed every 5 um), and spice/hinlna.spice carries 2.4 Ohm in series with the core's gate, computed from the drawn finger and its contacts.
     - The nf, s11 and gain rows of signoff/hinlna.toml, which run with that resistor.
   * - R24
     - A floating deep n-well or p-well passed DRC, LVS and every bench, because the junctions are tied in spice/hinlna.spice.
     - high
     - A command bench in each follower's configuration counts the floating well nodes of the extracted block and compares the junction sizes in spice/hinlna.spice with the drawn wells.
     - The floating_wells and well_junctions rows of signoff/hinlna_fb.toml and hinlna_buf.toml, and the planted faults nwell_untied and junction_stale, which must fail them.
   * - R25
     - Via1 at the sink resistor heads carried 0.316 mA a cut at ff_hot against the kit's 0.29 mA.
     - medium
     - Via1 arrays of 80 cuts cover each sink resistor's source head, and the grounded head reaches the vss rail on m1 through the dummy head.
     - The current-density table of the datasheet, at ff_hot from the headroom bench's operating point.
   * - R26
     - The wire loads on fs and fbk had been dropped and those on rfin, out and rfout cut to 10, 6 and 5 fF with no drawn top level.
     - medium
     - The top cell is drawn and extracted, and the loads are taken from it net by net (R38).
     - The wiring test, tests/test_wiring.py.
   * - R27
     - The settled rows could not catch the kit's well diodes with their series resistance, the fault that they were made for.
     - medium
     - A planted patch restores the kit's pw2dn and ps2dn models, and the project's settled limits are tightened until it fails them. The design is unchanged.
     - The planted faults kit_diode_rs_step and kit_diode_rs_op on the settled_step and settled_op rows.
   * - R28
     - No bench took the macro from active to power-down, so vbp after a falling enable was never judged.
     - medium
     - The disable bench drives en low after the active operating point and reads vbp's lowest value.
     - The vbp_disable row of signoff/hinlna.toml at every corner.
   * - R29
     - Documented figures drifted from the drawn design: the replica's tracking, CBP's capacitance, MP's width, the header width and RF's length quoted an earlier cut.
     - medium
     - The records name their runs and state the drawn design. The size comments of the schematics quote simulated values.
     - Reading at review.
   * - R30
     - The model's fit guard read the source current, while MF carries 1.7 times it because RF also charges rfin's capacitance.
     - low
     - The guard reads MF's own current, and the level dependence of the fitted cubic is stated in the model's documents.
     - The model bench's guard.
   * - R31
     - A slightly capacitive input (170 - j7 Ohm under the replica fault at ss_hot) made the model fit exit, so the model rows printed nothing.
     - low
     - The model's input takes a series capacitance where the fitted reactance is negative, and the gain two equal poles where its phase lags by more than 90 degrees, as the starved macro's does at ss_cold and ss_hot.
     - The model bench under the replica fault, which completes at every corner (datasheet, planted faults).
   * - R32
     - M2's guard ring had no metal tie, and the headroom bench repeated MP's size.
     - low
     - M2's ring is joined on li to M1's ring, which is on vss, and a pytest case compares the headroom probe with MP in the core's schematic.
     - tests/test_headroom_probe.py.
   * - R33
     - A MOS capacitor with a switched or floating plate on rfin would load the high-gain match.
     - high
     - No such capacitor is placed. The low-gain mode is not built yet.
     - Review of the mode's mechanism before it is built.
   * - R34
     - A switch on out would cap the gain step and its plate would pull the high-gain pole down.
     - high
     - Nothing switched is placed on out. The low-gain mode is not built yet.
     - Review of the mode's mechanism before it is built.
   * - R35
     - The repairs spend the S11 margin at ss_hot that the low-gain mode's allowance came from.
     - medium
     - The macro is drawn first and its wiring extracted. S11 at ss_hot reads -9.45 dB with the drawn wiring and the gate resistance in the sign-off run, 0.21 dB less than the second cut's -9.66 dB.
     - The s11 row of signoff/hinlna.toml at ss_hot.
   * - R36
     - Stored plate charge, not switch injection, sets the first lg edge after a power-down.
     - low
     - Recorded for the low-gain mode, which is not built yet.
     - The mode bench, when the mode is built.
   * - R37
     - An S11 row on the flat top cell would miss the fs junction and M1's gate resistance and read 0.4 to 0.7 dB too good.
     - high
     - The top cell's row is gain, and its configuration states what the flat extraction leaves out. S11 is judged in signoff/hinlna.toml, which carries both.
     - The gain row of signoff/hinlna_top.toml and the s11 row of signoff/hinlna.toml.
   * - R38
     - One pass-or-fail row cannot show that the estimated wiring holds, and loads to ground miss coupling between the blocks' nets.
     - medium
     - meas/wiring.py takes the top cell's extracted capacitance less each leaf's own, net by net and pair by pair, and spice/hinlna.spice carries each load and each coupling above 2 fF.
     - tests/test_wiring.py, which fails when any load or coupling is more than 2 fF short, and its planted case out_load_low, which must fail it.
   * - R39
     - The supply straps' resistance could use up MP's 9 mV of headroom margin unseen.
     - high
     - The supplies run on met4 and met5, and the straps' resistance from their drawn shapes is carried in spice/hinlna.spice (36 mOhm at vdd, 32 mOhm in the header's drain straps, 104 mOhm to the core's vdda and 134 mOhm from the core's vss), about 1.3 mV at ss_cold.
     - The mp_headroom row at ss_cold, which runs with those resistors.
   * - R40
     - Straps sized for 5 mA fail at ff_hot, where the macro draws more.
     - medium
     - Every strap of the supply path is sized for 6 mA of DC current. The macro's settled current is 5.83 mA at ff_hot.
     - The current-density table of the datasheet.
   * - R41
     - New configurations would fail the lock check without locked limits.
     - medium
     - Their limits are locked and copied into signoff/ (hinlna_bias, hinlna_pdctl and hinlna_top .limits.toml), one row each.
     - ``signoff lock``, run by every sign-off run.
   * - R42
     - A shunt from the cascode node meets the gain step but takes S11 at ss_hot to -7.99 dB.
     - high
     - None at the cascode node alone. The mechanism is to be costed on the drawn macro's margins.
     - Review of the mode's mechanism before it is built.
