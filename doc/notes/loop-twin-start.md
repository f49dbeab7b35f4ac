# Loop bench: the transistor runs did not start in lock

The transistor runs of the loop bench (free, twin, struck) preset vc and vcap to the lock voltage, but vc still rose
by 24, 21 and 19 mV within the first nanosecond at tt, ss and ff in the clean-clone sign-off of 5586214 and took
more than 10 ns to come back. We reran that run's tt twin deck for two reference cycles with the pump's switch
nodes, the R2 leg nodes, the C2 leg plates, the PFD outputs and the logic's lines saved (schematic loop, extracted
ring). It reproduced the sign-off's first three cycle errors to 0.1 ps, and showed two separate kicks.

| Time | What happens | vc |
|---|---|---|
| 0 to 0.2 ns | The PFD comes out of the operating point with both slave latches halfway (uq and dq at 0.94 V, upb and dnb at 0.12 V, only up and dn preset low), so up and dn both rise at time zero. The edge at 10 ps that was meant to clear the PFD does not end them before pen rises. | 909.2 mV |
| 0.2 to 0.35 ns | The logic's outputs come up from 0 V, where the bridges hold them through the operating point. The gates of R2 leg 4 (19 um nmos, 76 um pmos) and the C2 leg switches kick rl4 to 1.05 V and vc by about 21 mV, most of which comes back within 0.1 ns. | up to 930 mV |
| 0.35 to 0.75 ns | pen is high while up is still high from the PFD's start, so the up switches pull sw4 and sw2 to 1.74 V. | 933.3 mV at 1 ns |

The second kick alone leaves vc 1.4 mV high at 1 ns, settling over about 20 ns. The up pulse is the larger part.
Part of its charge ends on C1 (vcap 0.27 mV high at 27 ns) and so stays for the rest of the run. The code lines
also rise at about 0.25 ns, so the ring runs at code 0 for its first quarter nanosecond. That moves every feedback
edge by a fixed amount, and the free run that places the reference has the same start, so it cancels there.

## Fix

Every transistor run now starts from a consistent state. The changes are in the loop bench's deck only, and no cell
was changed.

- The PFD's four flip-flop nodes (uq, dq and the masters um2, dm2) are preset to their reset state, as the settling
  run already did (see Loop bench: the reset edge in the settling run). The reference's edge at 10 ps is dropped
  from the twin, the struck runs and the free run, so the PFD stays idle until the first real edge.
- Every logic line that the wrapper's preset drives high (pen, the icp and cth bits, the code and the counters'
  ratio bits) is driven at its preset level from the operating point and handed to the logic's bridge at 1 ns.
  The logic is only clocked by ref, whose first edge is about 20 ns later. Lines preset low already start right.

With both changes the same two-cycle run at tt held vc within 0.02 mV of its preset from time zero to the first
reference edge at 27.6 ns, and sw4, rl4 and the C2 leg plates did not move. The loop bench's own step then starts
at that first edge.

## The comparators' input nodes

The first zero-step twins (Zero-step twin) still moved by 4.5 to 18 ps over their 24 cycles, and in every one of
them vcap rose by 0.15 to 0.22 mV over the first ten cycles, whatever lead and vc it started from. The source is the
four window and step comparators. Each has a 40 kOhm, 2 pF RC in front of each input, and the input pair's gate
charge moves between evaluation and precharge. In lock the vcap side of each RC therefore sits about 3 mV below vcap
at the end of an evaluation. The operating point leaves it at vcap, and over the first 100 ns or so (its time
constant) the four nodes hand about 25 fC to vcap. We checked this on the window and comparators alone at ss, with
vcap held by a source: the source took back 25 fC over the first 12 cycles.

The loop bench now runs the window, the four comparators and the filter alone beside the free run (30 cycles,
about 140 to 170 s of CPU). It reads each vcap-side node's offset from vcap at the end of the last evaluation, its
time constant once ref stays low, and the share of the nodes' rise that the filter gives up meanwhile. At ss these
were -3.1 to -3.4 mV, 95 ns and 2.5 %, at ff -4.2 to -4.6 mV, 55 ns and 2.7 %. Because ref is low (an evaluation)
from time zero to the first reference edge, the transistor runs preset those nodes further from vcap, so that they
reach their offset at that edge. The charge they draw meanwhile comes from the filter, so vc and vcap start higher
by that charge (0.12 mV at ss and 0.31 mV at ff), and reach the lock voltage at the edge. With the nodes preset and
the filter not yet raised, vcap fell by 0.12 and 0.29 mV before the first edge at ss and ff, as this predicts.

## Result

With all three presets, the zero-step twin (Zero-step twin) held its phase within 0.5 and 0.4 ps over 24 cycles at
ss and ff, once started at the lead and vcap where its first run settled. At tt the second run's phase sits at
-243.4 to -244.1 ps, but every eighth cycle one feedback edge comes 1.5 ps early and the next is back in line, so
the spread is 2.4 ps against the 2 ps aimed for. The first run at tt showed the same pattern with a period of three
cycles once settled. A phase that steps back each time is not a drift of the loop. In that run every time step around the
feedback edges is 25 ps, and the edge's crossing falls 0.31 to 0.35 of a step after a time point in every cycle but
the two early ones, where it falls 0.14 of a step after one. The early edges are therefore where the solver's time
points slip against the edge, which points to the run's time step rather than the loop.

## The time grid at tt

We reran the second tt run of the zero-step twin (its deck of 3a30784, cells unchanged since) three ways, in a run
folder outside the project, two to five ngspice runs at once. Each line is one run over the same 24 cycles.

| Run | First error (ps) | Spread (ps) | Drift (ps) | CPU (s) |
|---|---|---|---|---|
| as recorded, 25 ps steps | -244.0 | 2.4 | 0.2 | 552 |
| 25 ps, a breakpoint source rising 2 ns before each reference edge | -243.5 | 2.2 | -0.2 | 437 |
| 25 ps, the same source 10 ps later | -243.2 | 3.5 | -2.6 | 438 |
| 20 ps steps | -266.1 | 17.1 | -0.8 | 427 |
| 15 ps steps | -283.9 | 31.7 | -2.4 | 519 |

The error of a feedback edge follows where the time points fall across it. The solver takes the full 25 ps step
through the quiet part of the cycle, so each cycle's grid is set by the last cut step before the feedback edge. In
the recorded run the grid's offset from the edge crept from 18.1 to 16.0 ps over ten cycles and then jumped to
19.8 ps, in the same cycles as the two early edges. The error is the simulated edge's own: a cubic through four
points in place of the straight line gives the same two early edges (2.3 ps of spread).

A breakpoint 2 ns before each reference edge was meant to set the same grid in every cycle. With it, cycles 6 to 23
lie within 0.7 ps, but two early cycles come 1.9 ps early. Placed 10 ps later it holds nothing. The solver still cuts
steps between the breakpoint and the edge (at 1389 and 865 ps before it, around the divider's internal edges), and
those cuts shift with the waveform, so the grid's offset drifts by 0.5 ps a cycle and jumps as before. That run also
drifted by 2.6 ps, since a different grid puts the loop's equilibrium elsewhere.

A shorter step is not a fix on its own. At 20 and 15 ps the first feedback edge comes 22 and 40 ps earlier from the
same start, so the ring in the loop runs about 0.08 and 0.14 % faster than at 25 ps, and the lock that the zero-step
search found at 25 ps is not the lock at those steps. A twin at another step needs the search again (about an hour on
2 cores) and the loop bench's transistor runs at that step; the 20 ps run cost no more CPU than the 25 ps one on a
shared machine, but its cycles stray from their trend by up to 1 ps, no smoother than at 25 ps.

So the twin starts in lock at every corner, and the 2.2 to 2.4 ps at tt is the solver's grid at 25 ps around single
feedback edges, not a drift of the loop. It stays open as a missed aim with its best figure, 2.2 ps.
