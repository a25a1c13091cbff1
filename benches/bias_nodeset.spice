* Bias core start guess

* For decks that take an operating point with the bias cell at the top as xbias.
* Start the core and its start-up in their running state, away from the low-current states
* that the operating point search otherwise wanders through.
.nodeset v(xbias.ncore)={vdd-1.1} v(xbias.pgate)={vdd-1.1} v(xbias.ngate)=0.8
+ v(xbias.na)=0.8 v(xbias.nb)=0.8 v(xbias.sense)=1.5 v(xbias.nsplit)=0.7 v(xbias.lowi)=0
