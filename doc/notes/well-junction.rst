Follower well junctions
=======================

MF and MB each sit in their own p-well inside a deep n-well. The p-well is tied to the follower's source (``fs`` or ``rfout``), the deep n-well is tied to ``vdda`` through its n-well ring, and the substrate is ``vss``. Two junctions come with each well: pw2dn from the p-well to the deep n-well, which loads the follower's source, and ps2dn from the substrate to the deep n-well, which sits between ``vss`` and ``vdda``. Both are reverse biased in normal operation, so they act as voltage-dependent capacitors, and pw2dn at the source is capacitance on the RF path.

Extraction
----------

The kit's Magic technology has no pw2dn device and extracts ps2dn only under the photodiode marker, and the kit's netgen setup lists neither. Magic gives each well a linear overlap capacitance instead, 0.12 fF/um2 from the p-well to the deep n-well and from the deep n-well to the substrate, with no perimeter term. The kit's diode models carry about 0.38 fF/um2 and 0.37 fF/um of perimeter for pw2dn at zero bias.

A leaf schematic that holds the two diodes therefore cannot match its layout. This was shown on a deep n-well test cell (``layout/dnwtest.tcl``, made by ``make build/layout/dnwtest.gds``): one nfet_01v8_lvt of 4 um in two fingers, in its own p-well tied to its source ``s``, with the n-well ring on ``vdd`` and a substrate tap on ``vss``. Its drawn p-well is 10.78 um2 with 13.46 um of perimeter, and its deep n-well is 28.89 um2 with 21.70 um. It was put through ``signoff extract`` and the drc and lvs checks of two analog configurations kept outside ``signoff/`` under ``build/layoutfb/dnw/``, which differ only in the schematic. The schematic with the junctions reads:

.. code-block:: spice

   .subckt dnwtest g vdd s vss
   XM1 vdd g s s sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2
   XDPW s vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=10.78 perim=13.46
   XDNW vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=28.89 perim=21.70
   .ends

The other schematic is the same without ``XDPW`` and ``XDNW``.

.. list-table::
   :header-rows: 1

   * - Command
     - Printed
   * - ``signoff run build/layoutfb/dnw/dnwtest_diodes.toml --only drc,lvs``
     - drc passes. lvs fails: ``model__parasitic__diode_ps2dn: 0 in the layout, 1 in the schematic``, the same for pw2dn, and ports ``vdd``, ``s`` and ``vss`` each lack the diode pins.
   * - ``signoff extract build/layoutfb/dnw/dnwtest_diodes.toml``
     - ``FAIL dnwtest: the layout does not match the schematic``, with the same list, and no netlist is written.
   * - ``signoff run build/layoutfb/dnw/dnwtest_plain.toml --only drc,lvs``
     - drc and lvs pass, ``dnwtest.area_um2=52.858``.
   * - ``signoff extract build/layoutfb/dnw/dnwtest_plain.toml``
     - The netlist holds the two fingers and six capacitors, among them ``Cw3 s vdd 3.04 fF`` (the p-well overlap and the wiring) and ``Cw5 vdd vss 5.39 fF`` (the deep n-well and its ring).

The sign-off command reports the missing junctions plainly, and does what the kit's extraction allows, so nothing here is a fault of the command.

Chosen way
----------

The junctions are carried one level up, in ``spice/hinlna.spice`` (``xdpwfb``, ``xdnwfb``, ``xdpwbuf`` and ``xdnwbuf``), on the copy of the kit's diode models without ``rs`` that ``make`` writes to ``build/spice/hinlna_diodes.spice``. Each leaf schematic then holds only what Magic extracts, and matches its layout. The diodes are sized from the drawn wells, which ``make layout`` prints for each block:

.. list-table::
   :header-rows: 1

   * - Block
     - Junction
     - Well
     - Area (um2)
     - Perimeter (um)
   * - hinlna_fb
     - ``xdpwfb`` (pw2dn, ``fs`` to ``vdda``)
     - p-well
     - 93.65
     - 40.58
   * - hinlna_fb
     - ``xdnwfb`` (ps2dn, ``vss`` to ``vdda``)
     - deep n-well
     - 139.69
     - 48.82
   * - hinlna_buf
     - ``xdpwbuf`` (pw2dn, ``rfout`` to ``vdda``)
     - p-well
     - 45.94
     - 27.14
   * - hinlna_buf
     - ``xdnwbuf`` (ps2dn, ``vss`` to ``vdda``)
     - deep n-well
     - 78.13
     - 35.38

These figures hold for MF at 120 um in 24 fingers and MB at 50 um in 10 fingers, and must be read again from ``make layout`` whenever a follower changes. The p-well is the area inside the n-well ring, and the deep n-well reaches 1.03 um beyond it on every side, under the ring.

With the diodes one level up, Magic's linear overlap in the extracted netlist is counted a second time: about 11.2 fF at ``fs`` and 5.5 fF at ``rfout`` (0.12 fF/um2 over the p-well), and the deep n-well's share between ``vdda`` and ``vss``. This errs on the safe side, because extra capacitance at ``fs`` and ``rfout`` only lowers the loop gain, the match and the buffer's gain. The diodes are never deleted from the simulated netlist to pass lvs.

Capacitance at the follower sources
-----------------------------------

.. list-table::
   :header-rows: 1

   * - net
     - pw2dn diode at tt
     - wiring and overlap in the extracted block
     - of which p-well overlap
   * - ``fs``
     - 36.4 fF
     - 30.8 fF
     - 11.2 fF
   * - ``rfout``
     - 19.6 fF
     - 15.8 fF
     - 5.5 fF

The diode figures are ngspice's ``cd`` of ``xdpwfb`` and ``xdpwbuf`` at the operating point at tt, with every block on its schematic. The wiring figures are the sums of the capacitors on each net in build/extracted/hinlna_fb.spice and hinlna_buf.spice from ``signoff extract``. The schematics hold no wiring on either net, so the extracted blocks add the whole of the third column. The first schematic had taken the wells at 600 and 800 um2, which gave about 186 fF and 241 fF of junction at these nets.
