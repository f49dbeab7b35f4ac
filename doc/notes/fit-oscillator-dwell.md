# Characterisation: oscillator table dwell on the extracted ring

The oscillator table steps the codes in one transient and measures each point over the second half of its dwell,
which was 4 ns at code 0 and grew to 18 ns at code 255. On the extracted ring the loop bench at ss stopped with
"fewer than two rising edges between 521.4 ns and 525.4 ns": at vc = 0.30 VDD and code 0 the ring now runs at
0.87 GHz, so a 2 ns half-dwell can hold a single rising edge. The dwell is now 6 ns at code 0 and 30 ns at code 255,
which keeps about 2.6 cycles in every measured half at that corner, and the table deck runs about 1.6 times longer.
