Scratch cell of the device generator
====================================

Cause
-----

``device_width`` in layout/draw.tcl draws a device into a scratch cell to measure it. Selecting the top cell and deleting it removes nothing in Magic, so the paint stayed and every later call returned the width of the widest device drawn so far. In hinlna_core only MP is centred this way, and MP was the widest device measured there, so the core was drawn as intended. The enable block's script met the fault with three calls that all returned 11.27 um.

Fix
---

The scratch cell is deleted after each measurement (``cellname delete``). The core's layout is unchanged by the fix.
