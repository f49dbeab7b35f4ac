# Loop bench: the start's tail hid the deposit recovery

The first loop run started with vc from the oscillator bench and the reference 2 ns ahead, and struck 100 fC at
cycle 40. The phase was still drifting by about 1 ps a cycle then, on the tail that the filter zero (R2 C1, about
21 cycles) leaves after a 2 ns step, so the phase never came back within 5 % of the deposit's peak and the recovery
could not be measured. A sampled linear model of the loop shows the same tail, so it belongs to the loop and not to
a block. The preset also ran 0.1 to 0.25 % fast, because the oscillator bench drives vc through 1 kOhm and measures
the ring in its first cycles, and that frequency error adds a tail of its own. We now correct vc from the frequency
of a free-running run of the whole loop with the pump off, and we run an unstruck twin of the loop beside the
struck one. The deposit figures are the difference of their output phases, so the start's tail cancels.
