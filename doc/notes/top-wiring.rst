Faults met wiring the macro
===========================

Drawing layout/hinlna_top.tcl met four faults, each found by the LVS of signoff/hinlna_top.toml and traced on the GDS.

Cause and fix
-------------

.. list-table::
   :header-rows: 1

   * - fault
     - cause
     - fix
   * - vdd shorted to vdda
     - A via stack from met4 to met5 was painted over the enable block, whose met4 holds both the vdd and the vdda combs of the header, so its met4 joined them.
     - Over the enable block only via4 and met5 are painted, along the vdda strip on its right edge.
   * - vdda shorted to vss
     - Magic's label box of a pin is the whole labelled shape. The enable block's vdda label covers its 73 um strip, so a met5 strap sized from that box covered the core's vss sheet.
     - The met5 strap is sized from the core's rail, and the strip gets its own met5.
   * - vdda of buf and of the bias left open
     - A via4 area smaller than a cut and its enclosure (about 1.4 um) gets no cut from Magic, so the followers' drops, 1 um tall, and the bias tap, 1.7 um square, did not reach met5.
     - The met4 to met5 part of each drop is at least 2 um on a side.
   * - drops beside the follower straps
     - The followers' vdda, fs and rfout labels sit at the far end of their straps from the gate, so a drop placed beyond the label landed on nothing.
     - Drops are placed from the label end back along the strap.
