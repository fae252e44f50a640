vbp below ground at power-down
==============================

The load's gate ``vbp`` is decoupled to ``vdda`` by CBP. When ``en`` falls, the header opens and ``vdda`` collapses within tens of nanoseconds, and CBP carried ``vbp`` down with it. The first cut left ``vbp`` 0.37 V below ``vss``, held there only by the junctions of the switches on that net.

The switch SP (nfet_01v8, 2 um) now connects ``vbp`` to ``vdda`` while ``pd`` is high, so ``vbp`` follows ``vdda`` down to ground. In active mode ``pd`` is low and SP is off. A transient at tt with ``en`` falling at 500 ns (the wake deck with the edge reversed, run by hand) reads ``vbp`` at least +1.3 mV from 400 ns to 3 us.

The disable bench now takes ``en`` low at 100 ns after the active operating point at every corner, and the ``vbp_disable`` row holds ``vbp``'s lowest value above -100 mV. With SP in place ``vbp`` stays between +2.9 and +8.4 mV over the corners.
