# Loop bench: the logic's outputs start at zero

With the logic in the loop through d_cosim, the first free-running run lost vc from 0.90 V to 0.52 V in 50 ns and
gave no feedback edge. The bridges hold every logic output low through the operating point, so en, pen and the
control bits only reach their preset levels about 0.3 ns after time zero. The PFD came out of that operating point
with dn high, and once pen rose the pump drained vc with nothing to end the dn pulse. The bias also starts from en
low, so the ring only begins to run about 16 ns after time zero at tt.

We now give the reference one edge at 10 ps, before pen rises, which resets the PFD. The free-running run that
corrects the preset uses the same deck with the logic, and its frequency comes from the output edges in the 15 ns
before the first feedback edge, while the PFD is still idle. The loop's own reference edges begin from that first
feedback edge, so every run starts with the bias and the ring already running.
