Channel transients twice as slow with the control logic
=======================================================

The first function deck through ``caesura`` took 370 s for its 2 MS/s record at tt, against
203 s for the same record with the setting below, on the same loaded machine.

Cause
-----
When a circuit holds any XSPICE device, ngspice lowers the transient's ``trtol`` from 7 to 1
and says so in the log ("Reducing trtol to 1 for xspice 'A' devices"). The d_cosim instance and
its bridges are such devices, so the truncation-error control of the whole channel became
seven times stricter and the solver took far more steps.

Fix
---
The decks through ``caesura`` give ``set xtrtol=7`` in their control section, which keeps
ngspice's default ``trtol`` of every other channel bench. With it the 2 MS/s conversions of
the function bench at tt agreed with those of the bench without the logic within 60 uV, and
the worst error was 0.0203 % FS in both. With ``trtol`` at 1 they agreed within 93 uV.
