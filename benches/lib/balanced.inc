* Balanced start of the ring, included after lib/fixture.inc by every deck
* whose runs start with en high from the operating point. The .ic holds
* the ring's eight outputs at one common voltage while the operating point
* is found, and lets go at t = 0: the biases start at their operating
* point, the ring from a balanced, stage-symmetric state with no
* differential kick, so only INZ starts it (design review DR5). The
* operating point alone is not used for the ring: at ss_cold it has a
* second, latched solution (stages 1 and 3 with both outputs high, 2 and 4
* with both low) that the solver returned in some runs, a state that wake
* and a supply ramp do not reach (design notes, the latched solution).
* The startup and wake benches do not include it: their starts are from
* collapsed tails and from VDD = 0, with no initial condition, and their
* other runs (the trim among them) start from the operating point alone.
.ic v(xdut.o1p)=1.05 v(xdut.o1n)=1.05 v(xdut.o2p)=1.05 v(xdut.o2n)=1.05
+ v(xdut.o3p)=1.05 v(xdut.o3n)=1.05 v(outp)=1.05 v(outn)=1.05
