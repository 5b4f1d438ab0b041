Transient stop in the trimmed PSRR bench
========================================

Failure
-------
In one sign-off run the psrr_trim bench stopped at the slow corner, mismatch sample 1, with 'timestep too small' at 9.97 us, the first chopper edge. ngspice named a node inside the Rf chain of noaci_fb (xdut.xfb.fp55) as the trouble node. The operating point of the same run had already reported a singular matrix at another Rf node (xdut.xfb.fn39), where gmin stepping failed and source stepping converged. Tighter abstol and vntol, a larger gmin, a 10 ns step limit, trapezoidal integration and maxord = 2 each stopped at the same edge when the deck was rerun by hand outside CI.

Cause
-----
The chain of 107 rppd segments holds many internal nodes of the r3_cmc model that are tied to the rest of the circuit only through the segments themselves. With this sample's draws the matrix at those nodes became singular within the solver's tolerances. Which model term makes it singular was not established.

Fix
---
The sign-off options carry rshunt = 1e12, which puts 1 Tohm from every node to ground. The leakage it adds is below 1 pA a node. By estimate that moves the summing nodes by nanovolts and the first-stage outputs by under 1 uV, far below the resolution of every row. With it, the same deck ran the whole 500 us transient, and the bench gave 85.2 and 99.0 dB for samples 1 and 2 at slow (signoff sim of psrr_trim, schematic).
