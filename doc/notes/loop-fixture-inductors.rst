Loop benches lose their p2 operating point
==========================================

ota_loop and noise printed gain, phase margins and noise only at typical and only in x8.
In x2, and at ss_hot, ss_cold and ff_cold, the p2 operating point landed with xp up to
0.9 V from vcmi and the output common mode up to 1.8 V from vcmo, or failed outright.
With the first inductor fixtures the x8 p2 case also found the range latch in x2.

Cause
-----
The summing nodes, the shorted Cs bottom plates and the CMFB node see only capacitors and
off switches in p2. The 1 TOhm fixtures lose to junction leakage (10 fA at 27 C, 1 pA at
125 C), and the servo that moved their sources could not find its way back once .op had
settled in another state. The range latch is opaque in p2, so .op may settle it in either
state. Its .nodeset did not hold it there, since every .op went through gmin stepping.

Fix
---
Each floating node is held through a 1 TH inductor, which is a short at DC and 6 TOhm at
1 Hz, so leakage cannot move it and no loop is loaded in the band:

=================== =========================================================
Node                Held at
=================== =========================================================
xp, xn              vcmi
bp, bn              the input common mode
ota vcmfb           output common mode - (vcmo - vbref), from a controlled source
cap_array lat8      vdd in x8, 0 in x2 (the state the previous p1 leaves)
=================== =========================================================

A .nodeset puts the outputs near their targets, without which .op failed at ff_cold.
For the saturation margins, a second deck holds outp and outn at 0.7 V and 1.7 V through
two more inductors. Closing the summing nodes on the differential output instead made .op
of the extracted ota fail at ff_cold, even with that feedback multiplied by 0.

One .op then serves every case at every corner with no servo. Both benches still check the
operating point (xp and xn within 5 mV of vcmi, output common mode within 10 mV of vcmo,
outp - outn within 10 mV of its target, r8 in the range asked) and print no figure when it
fails. Note that with the summing nodes held, outp - outn is set by the amplifier's
open-loop offset, so junction leakage at 125 C moves it (4 mV in the noise bench at ss_hot).
