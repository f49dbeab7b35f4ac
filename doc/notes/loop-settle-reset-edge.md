# Loop bench: the reset edge in the settling run

The first settling run on the behavioural oscillator and divider measured a first phase error of +15.6 ps in place
of about -2 ns, and vc ran up to 1.234 V, past the top of the oscillator's table at 0.65 VDD (1.17 V), so the run's
figures were refused. The reference carried the edge at 10 ps that the transistor runs need, because their PFD comes
out of the operating point with dn high. Here fb comes from a dac_bridge that starts low, so the PFD starts idle, and
that edge set up. Once pen rose, the pump drove vc up from 0.908 V for 18 ns until the first feedback edge, and the
oscillator ran fast enough to bring that edge 2 ns early.

The settling run's reference now has no reset edge. Its first edge is the one 2 ns ahead of the first feedback edge.
