Inductive input in the model
============================

The model first held the input as a conductance in parallel with a capacitance. An ac run of benches/model/transistor_small.sp at tt reads an input admittance of 16.1 - j7.7 mS at 2.44 GHz on the extracted transistors, so the fitted capacitance came out at -0.50 pF. The input is inductive because the loop gain falls across the band (its pole lies near 1.1 GHz), and the feedback resistance divided by one plus the loop gain then rises with frequency. The model now holds the input as a resistance in series with an inductance (50.4 Ohm and 1.57 nH at tt), which is inductive at every corner, and the bench refuses an input that is not.
