Chopper switches and their drivers
==================================

1. Input switch resistance at mid-rail
--------------------------------------

Failure
~~~~~~~
A first transmission gate of 4 um NMOS and 4 um PMOS at minimum length gave 7.3 kohm at a 0.6 V signal with 1.14 V, the ss models and 0 C, against the 1 kohm of the input chopper.

Cause
~~~~~
At that corner the NMOS threshold with 0.6 V of source-bulk bias is 0.53 V and the PMOS threshold is 0.59 V, so both devices of a gate at mid-rail run near threshold with 0.54 to 0.6 V of drive. A single 24 um finger also showed a resistance that rises again between 0.6 and 0.7 V (2.4 kohm at 0.65 V), which two fingers of 12 um do not show.

Fix
~~~
The input switches are 24 um in two fingers for both devices, which gives 0.85 kohm at worst over 0.55 to 0.65 V at the slow corner (chopper bench). The output switches see a wider range (0.55 to 0.8 V) with a looser target and are 12 um in two fingers, 1.5 kohm at worst. Tying the PMOS wells to the summing nodes would halve the input width, but needs two separate wells in the drawn core and was not used.

2. Skew between true and complement gate lines
----------------------------------------------

Failure
~~~~~~~
The first clock driver made c1 through two inverters and c1b through a pass gate and one inverter, both from the ph1 pin. At the slow corner c1b lagged c1 by 0.37 ns, and its edges were 0.85 ns against 0.3 ns on c1.

Cause
~~~~~
The pass gate driven from the 5 ns edge of the pin gave a slow input to the c1b inverter, and the two paths switch at different points of that slow edge, so their delays differ by corner.

Fix
~~~
Each phase is first squared by one inverter, and both lines are taken from that sharp edge, c1 through a pass gate and an inverter and c1b through two inverters. The chopper bench gives a skew of 0.085 ns at tt, 0.107 ns at slow and 0.068 ns at fast, with every edge under 0.34 ns.

3. Comparisons in the bench's control block
-------------------------------------------

A first version of benches/chopper.sp used `a > b ? a : b` in `let` lines. In an ngspice control block `>` redirects the output to a file, so the run wrote stray files and the maxima were wrong without an error. The bench uses `gt`, and `meas` there is given difference vectors, because it does not take v(a,b).
