Boot capacitor bottom plate below ground
========================================

At turn-on the bottom plate of the boot capacitor went to -0.42 V, forward-biasing its
junction to the substrate.

Cause
-----
When ck rises, the precharge NMOS releases the bottom plate before the switch gate has risen
far enough to connect it to the input, and the falling top-plate node pulls it down through
the capacitor.

Fix
---
A small NMOS (0.6 um) on ck connects the bottom plate to the input at once. An overstress
remains at ff_cold, where a few devices see 3.78 to 3.84 V for under 1 ns at turn-on. It is
listed as open, because the fix needs the bottom-plate precharge released after the gate has
risen, which ck and ckb alone cannot time. The switch now boots from one threshold below vdd,
and the note on the boot switch's terminal voltages gives what is left.
