Channel operating point does not converge
=========================================

The first transient of the whole channel stopped before time zero. Gmin stepping, source
stepping and the transient operating point all failed, and every node read NaN.

Cause
-----
The summing nodes, the shorted Cs bottom plates, the CMFB control node, the boot capacitors
and the range latch see only capacitors and open switches in one phase or the other, so the
matrix is close to singular. Initial conditions on those nodes made the operating point
converge at the typical corner, but it still failed at ss_cold and ff_cold and in most
mismatch samples, where the amplifier's offset meets the forced nodes.

Fix
---
The channel benches take no operating point. Every run powers up from zero charge (uic): the
supplies, references and inputs ramp in 200 ns, the bias starts, and the CMFB and boot
capacitors charge in the first conversions. A cold start reaches its final output within
0.03% FS by the seventh conversion at typical, so the benches drop six conversions as
warm-up (sixteen for THD).
