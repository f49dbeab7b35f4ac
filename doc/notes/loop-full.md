# Loop: the settling run on the whole transistor loop

`make loop-full CORNER=tt` runs the specification's settling run with every block on transistors: the extracted
ring, vtoi, clkbuf, the prescaler and the counters through `cells/gorset_analog.sp`, as in the loop bench's twin,
and the logic through d_cosim. It starts as the loop bench's settling run does, from the code and vc preset that
the loop bench finds, with the reference 2 ns ahead of the first feedback edge and the lock count at zero, and runs
100 reference cycles. The whole run is about 88000 time points at 25 ps, far over the 15 CPU minutes that one
ngspice run may take, so it runs in six pieces, each started from the final state of the one before. The figures
are those of the loop bench's settling run, taken from the joined record.

## Running it

The target runs `signoff sim model/loop_full.toml loop_full`. That configuration includes `signoff/gorset.toml`
and adds two command benches, so signoff writes the corner's header and the cells' netlist (the extracted ring
among them) exactly as it does for the loop bench, and the script reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`
like `model/characterise.py`. We did not write a header of our own, since it would have to copy signoff's corner
setup and its `.spiceinit`, and we did not add a bench to `signoff/gorset.toml`, which CI signs off. CI only reads
`signoff/*.toml`, so the new configuration never runs there. The target gives the run one shared slot
(`GORSET_SLOTS`), so the preset search never has more than two ngspice processes at once, and the pieces run one
after the other. Figures go to stdout and to `build/loop-full/settle-CORNER.txt`.

## Pieces

Each piece but the last ends 5 ns after a reference edge, in the middle of the reference's high half, where clr is
low and the PFD idle. The first piece keeps the loop bench's presets, and also presets the PFD's flip-flops to
reset as the settling run does, so no reset edge is needed and the logic's first clock is the first reference edge.

| Piece | From | To | Logic at its start |
|---|---|---|---|
| 1 | time zero | reference edge 16 + 5 ns | idle preset |
| 2 | edge 16 + 5 ns | edge 33 + 5 ns | idle preset, then 17 clock edges |
| 3 to 5 | edge 33, 50, 67 + 5 ns | edge 50, 67, 84 + 5 ns | locked preset |
| 6 | edge 84 + 5 ns | edge 100 + 6 ns | locked preset |

At a boundary the piece's raw file (every vector, `write` after the transient) gives each node's voltage at the last
time point, and the next piece starts every node from it with `.ic`, except the nodes that an ideal source holds
(the supply, the reference's source and the outputs of the bridges). The operating point that the next piece prints
is compared node by node with that state and must agree within 10 µV. The kit's devices each carry three
body-network nodes (`#body`, `#dbody`, `#sbody`, 2241 in all), which `.ic` can't name, so those start from the
operating point.

The wrapper can only start the logic idle or locked. A first piece that ran past the lock cycle (32) would take
about 28000 points, 940 to 1300 CPU s at the 33 to 45 ms a point that we measured on the shared machine, so a
boundary before the lock cycle starts the logic idle and then clocks it to the run's lock count (below). Before
each boundary the script checks that the logic's state is one that these starts give, and stops with the reason
if not:

- every logic output's bridge at its preset level (lock high or low, lol low, clr low, code, ratio, pump and filter
  bits as preset),
- no slip sampled high at the last 32 falling reference edges, so the lock count is at 32 once locked, or at the
  number of reference edges so far while idle,
- neither window flag high for 8 cycles in a row anywhere, nor at the last reference edge, so drift tracking holds
  no count and has stepped no code.

A continuation that starts idle is clocked through a short pulse train on the logic's ref input (one edge every
100 ps from 50 ps), one rising edge for each reference edge of the run so far, which brings the lock count and the
clr toggle to the run's own. A locked continuation gets a single edge, which the locked state ignores. The train also
keeps the logic's clock low at time zero: started with ref high, the wrapper's initial block reads its clock going
low, and clr came out inverted for a whole cycle in the first try. The driven logic nets are held at their
boundary levels until 0.7 ns after the train, since the bridges sit at zero in the operating point, and just
before that handover the logic's own outputs must equal those levels. The free-running fb counter of the logic is
not reproduced, which only matters during a band search.

## What a boundary costs

The check of a boundary has no make target. It runs with `signoff sim model/loop_full.toml loop_full_split
--corner tt` (here with `LOOP_FULL_PRESET=28,0.909153,28.0982`, which reuses the preset and skips the search), and
runs four cycles whole and split at reference edge 2 + 5 ns, once from the settling run's start (an idle boundary
with three clock edges) and once started locked. It compares the records after the boundary. We ran it at tt on
2026-12-21 with the script of f394362 and the preset option of 16c5556, and ran the node-by-node check of the
operating point, which came in 16c5556, on its logs afterwards.

| Start | fb edges | output edges | vc | clr |
|---|---|---|---|---|
| idle, 3 clock edges | 3.64 ps | 3.05 ps | 0.23 mV | 7.7 mV |
| locked | 3.00 ps | 2.34 ps | 0.21 mV | 3.6 mV |

Every node started at its state, and the logic's outputs matched at the handover. The output edges moved by 0.9
ps in the first cycle after the boundary and settled at an offset of about 1.5 ps within four cycles (locked
start). A breakpoint alone at the boundary's time in the whole run, which changes the time grid and resets the
integration order but restarts nothing, moved them by 0.19 ps. The body nodes are the only state that is not
carried over, so we take the rest to come from them. A boundary thus acts as a phase kick of 2 to 3 ps, well
inside the 25 ps hold band, which the loop corrects like any other.

## Measured at tt

`make loop-full CORNER=tt` on 2026-12-21, with the script of commit f394362 (later commits add checks and
comments only), on the shared machine at a load of 4 to 11 on 8 cores. The run took 64.6 minutes of wall time and
4004 s of CPU, the preset search and the free run included. The preset was code 28 and vc 0.909153 V, with the
first feedback edge at 28.098 ns and the reference 2 ns ahead of it. The operating point of every continuation
agreed with the state it started from (checked afterwards on the logs, as above).

| Piece | Reference cycles | Time points | CPU | Wall |
|---|---|---|---|---|
| 1 | start to 16 | 15255 | 640 s | 661 s |
| 2 | 16 to 33 | 15330 | 627 s | 680 s |
| 3 | 33 to 50 | 14822 | 435 s | 441 s |
| 4 | 50 to 67 | 14817 | 543 s | 552 s |
| 5 | 67 to 84 | 14809 | 557 s | 560 s |
| 6 | 84 to 100 | 13963 | 526 s | 530 s |

The whole run took 89000 points and 3328 CPU s in ngspice, 29 to 42 ms a point, and the longest piece took 640 s,
71 % of the 15 minutes that one run may take. Against the loop bench's settling run on the behavioural oscillator and divider (its latest figures at tt):

| Figure | Whole transistor loop | Loop bench, settling run |
|---|---|---|
| hold_cycles (of the final 20) | 20 | 20 |
| static_phase_ps | -25.69 | -27.0 |
| settle_lock_cycle | 32 | 32 |
| lol_flags | 0 | 0 |

Every one of the 100 cycles counted 20 output edges between its feedback edges (count_errors 0), the lock output
never fell once it had risen, the first error was 1969.7 ps, vc stayed within 0.901 to 0.997 V, and the divider's
delay read 369.3 ps (367 ps in the loop bench's free run).

The phase error undershoots to -178 ps at cycle 8 and then creeps back on the filter zero's tail, from -61 ps at
cycle 32 to -25 ps at cycle 100. It still moved by about 2.5 ps over the judged window, and the static phase agrees
with the behavioural run within 1.3 ps. None of the boundaries shows in the cycle errors beyond the 1 to 3 ps that
the errors scatter by from cycle to cycle anyway.

## Measured at tt with the unbalanced pump

`make loop-full CORNER=tt` on 2026-12-22, on the cells of 1c8caaf, whose pump's down side wins the reset overlap
and whose R2 is 137.4 kOhm / N, on the shared machine at a load of 2 to 8 on 8 cores. The preset was code 28 and vc
0.909221 V, with the first feedback edge at 28.096 ns. The run took 58 minutes of wall time.

| Piece | Reference cycles | Time points | CPU | Wall |
|---|---|---|---|---|
| 1 | start to 16 | 15322 | 496 s | 498 s |
| 2 | 16 to 33 | 15355 | 483 s | 484 s |
| 3 | 33 to 50 | 14792 | 510 s | 511 s |
| 4 | 50 to 67 | 14704 | 510 s | 513 s |
| 5 | 67 to 84 | 14693 | 501 s | 503 s |
| 6 | 84 to 100 | 13903 | 446 s | 448 s |

The pieces took 2946 CPU s in ngspice, and the longest 510 s, 57 % of the 15 minutes that one run may take.
Against the loop bench's settling run on the behavioural oscillator and divider at tt (loop bench run of 1c8caaf):

| Figure | Whole transistor loop | Loop bench, settling run |
|---|---|---|
| hold_cycles (of the final 20) | 20 | 20 |
| static_phase_ps | 107.12 | 114.56 |
| settle_lock_cycle | 32 | 32 |
| lol_flags | 0 | 0 |

Every cycle counted 20 output edges, the lock output never fell once it had risen, the first error was 1968.6 ps,
vc stayed within 0.900 to 1.017 V, and the divider's delay read 369.3 ps. The static phase is the phase lead at which the
pump's down side's win of the overlap is balanced, and the two runs place it 7.4 ps apart.

