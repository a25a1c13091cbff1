Function error read through the converter's sampler
===================================================

The first whole-channel run gave 0.63% FS against the 0.5% limit, with the output 1.3% high
in both ranges and at every level.

Cause
-----
The bench read the voltage held on the converter's 1 pF after its NMOS switch opened. That
switch (10 um by 0.45 um) injects about 22 fF times its gate overdrive, and the overdrive
falls as the output rises, so the held value carried a 1.1% gain error of the test fixture
and not of the channel.

Fix
---
The sampler stays in the bench as the channel's load. The measurement scripts read the
differential output at the instant the converter samples, as smp falls through 90% of its
high level and before its switch opens. The error at typical fell to 0.021% FS. A
bottom-plate sampler in the fixture was tried first and dropped, because its ideal switch
stopped the simulator with time steps that were too small.
