# vtoi: slow start at ss and -40 C in the vco bench

With its tail fed by the bias cell, the oscillator starts later after en than it did with the resistor tail,
because the bias core has to come up first. The vco bench measures code 0 from 62 ns on. At ss and -40 C the
ring made its first edge only at 64.6 ns, and its first period was 544 ps against 707 ps a little later, so code 0
at the bottom of the window read 1.415 GHz against 1.345 GHz at code 1. That single 4.9 % step is the code_step
miss at that crossing, and every other step there is at most 1.29 %. The start is already close at ss, where
the first period of code 0 is 0.3 % short and the same step sets the corner's figure (1.37 %, against 1.30 %
from the run before the tails were narrowed). At tt and ff the first period matches the rest.

This is open. The fix is to start the code sweep of the vco bench later (60 ns more costs about 3 %
of its run time) and to run the bench again at every corner. The bank bench already waits until 81 ns.
