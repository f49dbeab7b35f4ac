# Characterisation: oscillator table start-up

The table deck first raised enable 0.5 ns into the run and gave the bias 50 ns to start. At ss the bias
took 63 ns at 125 C and 67 ns at -40 C before the ring ran, so the first table point (code 0, vc at
0.30 VDD) had no edges and the run failed. Enable is now high from the operating point, where the bias
settles in its running state, and the ring runs at its final frequency from the first cycle. The first
point now starts at 5 ns, which also takes about 45 ns of simulated time off every table deck.
