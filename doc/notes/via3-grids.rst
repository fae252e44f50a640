Via3 grids in the enable block
==============================

Cause
-----

Where a via3 area overlapped a via2 area or another via3 area in the header's straps, Magic wrote two offset grids of via3 cuts, which fail KLayout's via3.1 and via3.2 rules. A small test case did not reproduce it.

Fix
---

layout/hinlna_pdctl.tcl keeps its via3 areas apart from each other and from via2 areas. The enable block is DRC clean in KLayout and in Magic (``signoff run signoff/hinlna_pdctl.toml``).
