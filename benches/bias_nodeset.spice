* Bias core start guess

* For decks that take an operating point with the bias cell at the top as xbias.
* Start the core in its running state, away from its zero-current solution.
.nodeset v(xbias.ncore)={vdd-1.1} v(xbias.pgate)={vdd-1.1} v(xbias.ngate)=0.8
+ v(xbias.na)=0.8 v(xbias.nb)=0.8
