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
On the first drawing of the core, the run in which en falls still read a falling current at 200 us at tt and slow, so the two runs did not agree there (table above). A scratch run at tt before the clock-driver change (outside CI) read 0.112 uA at 200 us and 0.0439 uA at 600 us, against 0.041 uA from the en-low operating point, falling roughly as 1/t.

At slow, 200 us after en falls, the DAC's Vgs share carried 74 nA (xmirror into xfollow and xvgsres) and xshare1 37 nA into vdac, while the bit units' steering devices carried about 2.9 nA each. The node sense, which sets the Vgs share, was discharged only by xsense, whose gate follows sense down through xfollow, so sense fell ever more slowly. xshare1 meanwhile kept vdac up, and every unit sink with it. The kick node was left floating as well, since xkup is off with vbp at vdd and xksense turns off as vdac falls, so the gate of xkick was undefined.

The core now has an input enb, which noaci_ota connects to the enb of the bias. Three 0.5u/0.13u NMOS in the trim DAC, gated by enb, hold sense, vdac and kick at vss with en low (xhsense, xhvdac, xhkick). With vdac at vss every unit sink is off, so the dump path has no switch of its own. In scratch transients on the extracted core (outside CI), vdac fell below 50 mV within 0.08 us of en falling at slow and at fast. The shortest channel is used because it leaks least at zero Vgs in this kit. With en high at fast and 70 C, xhvdac and xhsense leak 0.18 and 0.23 nA at their operating voltages, where an l of 0.5 um leaks about 3 nA at 0.6 V (kit models alone, outside CI), and kick sits near vss.

The following table gives the powerdown bench with the holds, on the extracted core (`signoff sim signoff/noaci.toml powerdown --corner C -j 1`). The period before is the en-falling run from 180 to 200 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - en falling (uA)
     - Period before (uA)
     - en-low point (uA)
     - Outputs apart (mV)
   * - tt
     - 0.03130
     - 0.03130
     - 0.03126
     - 0.011
   * - slow
     - 0.002653
     - 0.002659
     - 0.002605
     - 0.055
   * - fast
     - 0.5905
     - 0.5905
     - 0.5905
     - 0.005

The two runs agree within 0.2% at tt and within 0.001% at fast. At slow the falling run reads 49 pA (1.9%) above the en-low point, and that difference lies outside the core. A scratch run at slow (outside CI) compared the node voltages at 210 us with those of the en-low operating point and found sense, vdac, kick and vgs equal within 1 nV and mirror within 10 uV, while the second stage's load bias vbl, the first-stage load's vcms and the CMFB output still differed by 0.05 to 0.32 V.

The en-low point itself fell, from 0.0519 to 0.0313 uA at tt, from 0.0053 to 0.0026 uA at slow and from 0.768 to 0.591 uA at fast. At fast, vdac had settled at 64 mV with en low, held up by the leakage of the PMOS devices on it, and with xhvdac it sits at 0.14 mV (operating points of the extracted core before and after, outside CI).

The holds move the DAC's figures by no more than 0.03%. The following table compares runs on the extracted core before (commit 4847dee) and with the holds (`signoff sim signoff/noaci.toml BENCH --corner C -j 1`).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - With the holds
   * - span, code +127 and -127
     - tt
     - 7.1480, -7.1481 mV
     - 7.1479, -7.1481 mV
   * - LSB in the wakeup bench
     - tt
     - 5.6296 mV
     - 5.6295 mV
   * - LSB in the wakeup bench
     - fast
     - 5.5766 mV
     - 5.5750 mV
   * - wakeup, supply ramp
     - tt
     - 38.18 us
     - 38.00 us
   * - wakeup, en rising
     - tt
     - 29.7 us
     - 29.3 us
   * - wakeup, supply ramp
     - fast
     - 39.14 us
     - 39.11 us
   * - wakeup, en rising
     - fast
     - 32.5 us
     - 31.3 us
   * - startup_time
     - tt, fast
     - 7.646, 7.300 us
     - 7.646, 7.300 us

The LSB at fast moved by 0.03%, about the share of the reference current that xhvdac leaks off vdac. The dnl bench at tt with two samples (`--samples 2`) read dac_dnl_max 0.070 to 0.241 LSB and dac_dnl_min -0.071 to -0.029 LSB, against 0.019 to 0.038 and -0.139 to -0.087 LSB before. Those draws are different parts, because ngspice takes its mismatch draws in the order of the netlist and the three devices enter the extracted netlist among the others. With the three devices' terminals all tied to vss in the netlist of sample 1, which keeps every draw, the deck read dnl_max 0.240791 against 0.240793 LSB and an LSB of 5.70383 against 5.70378 mV.
