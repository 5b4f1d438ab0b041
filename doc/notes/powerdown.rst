Power-down operating point and current
======================================

Observation
-----------
The first power-down deck read 0.561 uA from vdd at fast, in both of its runs. At slow its second run, which starts from the en-low operating point, printed no figure: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the deck turns ngspice's transient fallback off (`signoff sim signoff/noaci.toml powerdown --corner slow`, extracted core). The en-high operating point of the same corner converged.

Cause
-----
With en low the clock driver opened both phases of both choppers. The pair gates then connected only to open switches, and the first-stage outputs dp and dn only to the open output chopper and the off load1 devices. At the slow process these nodes were tied to the rest of the circuit by little more than the 1 Tohm of rshunt. The operating point converged at tt and 0 C but not at ss and 27 C, so the process and not the temperature set it. A DC sweep of en from high to low at slow (schematic, outside CI) followed the solution down to 0.55 V and stopped where the clock driver's input gates switched and the choppers opened.

Three changes were tried on the schematic at slow, each as an en-low operating point outside CI:

1. Both choppers held closed in phase 1 with en low: the operating point converged.
2. Only the input chopper held closed, the output chopper open: no convergence.
3. Only the output chopper held closed, the input chopper open: no convergence, and 0.806 uA at fast.

Fix
---
noaci_clkdrv squares phase 1 with a NOR of ph1 and a local enb in place of the NAND with en. With en low, phase 1 of both choppers is held closed and phase 2 open while the SAR's clock runs, so no gate switches and every chopper node is tied. The chopper bench at slow gave the same on-resistances and a phase-1 edge of 0.334 ns against 0.318 ns before.

The closed output chopper adds one leakage path at fast. xpup and xpun, which hold the second-stage gates at vdd, now feed the first-stage outputs, and the current runs through the load1 PMOS cascodes and the pair into the tail, which leaks at zero Vgs. The supply current with en low at fast rose from 0.561 to 0.768 uA, against the limit of 1 uA.

The following table gives the powerdown bench on this change (extracted core, `signoff sim signoff/noaci.toml powerdown --corner C`). Each run is averaged over the chopper period from 200 to 220 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - en falling (uA)
     - en-low point (uA)
     - Bridge legs p, n (nA)
     - Outputs apart (mV)
     - Output common mode (mV)
   * - tt
     - 0.1209
     - 0.0519
     - 3.17, -1.78
     - 0.011
     - 549.4
   * - slow
     - 0.4777
     - 0.0053
     - 2.44, -2.05
     - 0.055
     - 549.9
   * - fast
     - 0.7681
     - 0.7680
     - 19.20, 13.73
     - 0.005
     - 534.7

Leakage paths
-------------
The devices that carry most of the current from vdd were read at the en-low operating point from the ids of every MOS, on the netlist of a `--schematic` run (outside CI). The table lists them.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd current
     - Largest paths
   * - fast
     - 767 nA
     - xpup and xpun (165 and 151 nA) through the output chopper, the load1 cascodes and the pair into the pair tail (201 nA), the load1 sinks (57 nA a side), the stage-2 load switch xlsw (47 nA from the bridge and from xm2p and xm2n), the load1 cascode bias xdcp (32 nA), the bias hold xhp (12 nA) and the DAC's Vgs share xmirror (11 nA)
   * - tt
     - 52.1 nA
     - xpup and xpun (8.6 and 7.6 nA), xdcp (1.6 nA), xmirror (0.6 nA), xhp (0.5 nA) and the DAC's steering devices (0.23 nA each)
   * - slow
     - 5.30 nA
     - xpup and xpun (0.49 and 0.42 nA), the trim bit inverters (0.08 nA) and xdcp (0.07 nA)

Slow tail after en falls
------------------------
At tt and slow the run in which en falls still reads a falling current at 200 us, so the two runs do not agree there. The row takes the worse run, which bounds the figure from above. At fast the two runs agree within 0.01% and the period before the measured one reads the same. Before this change a scratch run at tt (outside CI) read 0.112 uA at 200 us and 0.0439 uA at 600 us, against 0.041 uA from the en-low operating point, falling roughly as 1/t.

At slow, 200 us after en falls, the DAC's Vgs share carried 74 nA (xmirror into xfollow and xvgsres) and xshare1 37 nA into vdac, while the bit units' steering devices carried about 2.9 nA each. The node sense, which sets the Vgs share, is discharged only by xsense, whose gate follows sense down through xfollow, so sense falls ever more slowly. xshare1 meanwhile keeps vdac up, and every unit sink with it.

No fix was made, because the DAC is in the drawn core and the core has no en input. On the schematic at slow (outside CI), a 0.5u/0.13u NMOS from sense to vss driven by enb brought the falling run to 24.2 nA at 200 us, and a second one on vdac brought it to 2.665 nA, against 2.615 nA from the en-low operating point, with the period before reading 2.671 nA. Both devices and an enb port on the core are the fix for the next drawing of the core.
