Operating-point check fails through the 1 TOhm fixtures
=======================================================

ota_loop and noise printed no figures, because xp sat 10.5 mV above vcmi at typical (18 mV in
the noise deck) and hundreds of millivolts away at 125 C, against the 5 mV check.

Cause
-----
About 10 fA of junction leakage at 27 C, and about 1 pA at 125 C, flows into the summing nodes
and the CMFB control node, and the declared fixtures are 1 TOhm. The resistance cannot be
lowered, because the fixture's pole must stay below 0.1 Hz.

Fix
---
Each fixture is 1 TOhm in series with its own DC source. After each .op the deck moves every
source by its node's error and repeats, at most six times, which stands for the p1 reset of
the summing nodes and the refresh of the CMFB charge. At typical the check then holds (xp
within 0.4 mV, output common mode within 3.6 mV). The x2 case in p2 and the corners other
than typical still land in a wrong state or fail to converge, so those figures stay open.

The servo was later replaced by 1 TH inductor fixtures, which hold each node at DC against any
leakage and need no second .op (see the note on the loop fixtures).
