# vtoi: slow start at ss and -40 C in the vco bench

With its tail fed by the bias cell, the oscillator starts later after en than it did with the resistor tail,
because the bias core has to come up first. The vco bench measures code 0 from 62 ns on. At ss and -40 C the
ring made its first edge only at 64.6 ns, and its first period was 544 ps against 707 ps a little later, so code 0
at the bottom of the window read 1.415 GHz against 1.345 GHz at code 1. That single 4.9 % step is the code_step
miss at that crossing; every other step there is at most 1.29 %, and at the three corners the step rows are met.

This is open. The fix is to start the code sweep of the vco bench later (60 ns more costs about 3 %
of its run time) and to run the bench again at every corner. The bank bench already waits until 81 ns.
