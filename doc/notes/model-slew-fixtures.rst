Slew step with the loop fixtures
================================

What failed
-----------
The model bench first took the amplifier's slew rate from a transient of the ota_loop deck,
in which 1 TH inductors hold the summing nodes, the bottom plates, the CMFB node and the
range latch at DC. A charge step into the summing nodes was to move the outputs by 1 V. At
tt both speeds stopped in the first time step ("timestep too small" at 6e-14 s, on ibmain
and on the range latch), with the trapezoidal and with the gear method.

Cause
-----
A 1 TH inductor is a short at DC and an open circuit at every frequency of interest, which
suits .op and .ac. In a transient it is a current source stuck at its operating-point
current, and the first steps could not reconcile the nodes that it ties together.

Fix
---
The slew deck is the same template with each 1 TH inductor replaced by a resistor, first
1 GOhm. Both speeds then ran at tt, with a 1 V step in 52.4 V/us (fast) and 8.9 V/us (slow).
In the first sign-off run of the model bench at ss_hot, junction leakage at 125 C pulled the
summing nodes 12.9 mV above vcmi through 1 GOhm, every operating-point attempt failed the
deck's 5 mV check, and the step was never simulated. The resistors are now 100 MOhm. With
the node capacitances that is a time constant of about 0.4 ms, still open for the 1.5 us of
the step, and the leakage moves the nodes by about 1.3 mV. The loop deck keeps the
inductors, because a resistor would load the loop at low frequency.
