Replica out of step with R1
===========================

When R1 was shortened to move current from MP into R1, the replica resistor kept its old length. MP stayed at 1.6 mA and M1 rose to 3.3 mA at tt, because the replica subtracts its own resistor current and not the core's. The replica resistor is now sized as 40 times R1 at nominal sheet resistance (129.6 um of 1.41 um wide res_high_po against 12 um of 5.73 um for R1), and the two must be changed together. M1 then carries 3.0 mA at tt and 2.9 to 3.0 mA over the corners.

In the drawn design R1 is four res_high_po units of 1.41 um by 10.88 um in parallel and R1R ten of the same units in series, so the ratio of 40 holds by construction (see "Replica mirror on unit fingers"). R1R reads 27.8 kOhm at tt. The replica's tracking over corners is in the current split of the datasheet.
