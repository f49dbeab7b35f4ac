# Model: Icarus limits met while building the model

The first full sweep of the sampled loop took 7.5 minutes and a locked cycle of the event model with an oscillator
table of the plan's numbers took 4 ms, so the 82,500-cycle temperature ramp alone would have run for more than five
minutes. Icarus allocates a frame for every call of an automatic function, and the table lookup searched the whole
grid at each call. We made the inner functions static, solve the sampled loop over the three filter states with the
timing state worked out from them, find the crossover by bisection, keep the oscillator's frequency against vc for
the last code and temperature asked, and compute the filter's two exponentials once per interval. All the model runs
at tt (sweep, estimates, ratio steps and the ramp with the logic) now take about 110 s of CPU.

Three language features gave wrong results without a compile error. A `case` on a `string` compared at the wrong
width, `$sscanf` into an unpacked array of strings wrote nothing, and `$isunknown` on a concatenation of the model's
ports returned true for a known ratio once another module referred to those ports, so the divider counted 10 instead
of 20. The model now compares strings with `if`, reads into separate strings, and tests for unknown bits with
`(^bits) === 1'bx`.
