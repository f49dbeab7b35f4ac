# Characterisation: oscillator table on the extracted ring

The oscillator table steps the codes in one transient and measures each point over the second half of its dwell,
which was 4 ns at code 0 and grew to 18 ns at code 255. On the extracted ring the loop bench at ss stopped with
"fewer than two rising edges between 521.4 ns and 525.4 ns": at vc = 0.30 VDD and code 0 the ring now runs at
0.87 GHz, so a 2 ns half-dwell can hold a single rising edge. The dwell is now 6 ns at code 0 and 30 ns at code 255,
which keeps about 2.6 cycles in every measured half at that corner.

The model bench at ss then failed at the first point of the last vc share. At -40 C the extracted ring paused for
about 10 ns after the bank jumped from code 255 back to code 0 at the start of a share, and for about 25 ns when that
jump was moved to coincide with the vc step. The codes now run up at one share and down at the next, so the bank
never makes that jump and only vc steps between shares. The band search waits 16 reference cycles after every code
it writes, so a pause of this length does not reach its count.

The longer settling showed that this is no pause. At ss and -40 C the extracted ring at code 0 gives no output edges
at all for vc of 0.62 VDD and above, in a deck of the loop's oscillator with vc held steady, while 0.60 VDD gives
1.27 GHz. At 0.70 VDD vtoi has driven vbp down to 0.31 V and ring_out stops falling below 0.31 V; the schematic ring
runs at 1.87 GHz there. The corner's own table still fails on any stall. The tables at the other temperatures, which
only the temperature ramp reads with vc inside the window, take the window edge's frequency where the ring stalled
outside the window, and the number of such points is printed (osc_stalled_points_cold and _hot). The stall itself
is listed in signoff/pending as ring-stall-cold, because the clamp on the ring current that the start-up relies on
does not hold there.

A closer look (design note "Ring: output buffer stopped at ss, -40 C and 1.71 V") showed that the ring itself kept
running there and the output buffer stopped following its shallow swing. A stronger pull-down bias in vtoi cured it at every
point that note sampled, but was reverted after a loop run at ss failed with it.
