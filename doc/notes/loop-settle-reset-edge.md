# Loop bench: the reset edge in the settling run

The first settling run on the behavioural oscillator and divider measured a first phase error of +15.6 ps in place
of about -2 ns, and vc ran up to 1.234 V, past the top of the oscillator's table at 0.65 VDD (1.17 V), so the run's
figures were refused. The reference carried the edge at 10 ps that the transistor runs need, because their PFD comes
out of the operating point with dn high. Here fb comes from a dac_bridge that starts low, so the PFD starts idle, and
that edge set up. Once pen rose, the pump drove vc up from 0.908 V for 18 ns until the first feedback edge, and the
oscillator ran fast enough to bring that edge 2 ns early.

The settling run's reference now has no reset edge. Its first edge is the one 2 ns ahead of the first feedback edge.

That held at tt, but in the clean-clone sign-off of b967c91 the PFD came out of the operating point with up high at
ff and dn high at ss, so the pump ran for the 18 ns before the first edge all the same. At ff vc reached 1.31 V and
the first error read -57 ps, at ss vc fell to 0.53 V and the first error read 4.1 ns, and both runs were refused. The
settling run now presets the PFD's two slave latches (uq and dq) low as well as its outputs. Rerun from the same
decks with only that change, the first error read 1968 ps at ss and 1945 ps at ff, vc stayed within 0.852 to 0.929 V
and 0.935 to 1.067 V, every one of the final 20 cycles was held, and lock rose at cycle 32 at both corners.

That was not enough. In the clean-clone CI run of cef74d8 the settling run at ff again started with dn high: first
error 4746 ps, vc down to 0.564 V, one lol flag, and the run was refused. The same deck rerun alone came out right,
so the start was not repeatable. In the operating point fb's bridge is high, the dn flip-flop's master is closed,
and its state is whatever the solver reaches: dm2 came out at 1.89 V in the CI run and at 0.885 V (between states) in
the rerun. Once the slave's preset is released at time zero, it copies a master that holds a one, and dn rises. The
settling run now presets both masters (um2 and dm2) to their reset state as well. Rerun from the CI run's own ff and
ss decks with only that change, the operating point showed all four nodes at 0 V, the first error read 1944 and
1968 ps, all 20 final cycles were held, no lol flag rose and lock rose at cycle 32.
