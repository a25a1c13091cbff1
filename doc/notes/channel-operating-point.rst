Channel operating point does not converge
=========================================

The first transient of the whole channel stopped before time zero. Gmin stepping, source
stepping and the transient operating point all failed, and every node read NaN.

Cause
-----
In the p2 state the summing nodes, the shorted Cs bottom plates, the CMFB control node and the
range latch see only capacitors and open switches. The matrix is then close to singular, and
any small change to the netlist decided whether Newton found a solution.

Fix
---
The channel benches start those nodes with ``.ic`` near their running levels: xp and xn at
vcmi, the bottom plates at the input common mode, vcmfb at its running level and the latch at
the bench's first range. The operating point then converges by source stepping. The first
conversions are dropped as warm-up in every transient bench.
