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
points slip against the edge, which points to the run's time step rather than the loop. A shorter step
would show it; we have not run one.
