# Loop bench: the settling run's wobble

The settling run puts the transistor PFD, pump, filter, comparators and lock window in a loop with XSPICE d_osc (the
extracted ring's frequency against vc at the code) and d_fdiv, and reads hold, static phase and the lock output's
rise from its final cycles. With a maximum step of 400 ps its phase error in lock (fb minus ref) jumped by up to 4 ps
from one reference cycle to the next, 7.2 ps peak to peak over the final 20 cycles at tt in the clean-clone CI run
of 5586214. The run now takes 200 ps steps, and the bench prints the peak-to-peak phase error of the final 20
cycles as settle_spread_ps.

## What we ran

Every run below is the settling deck alone, at N = 20 from the CI run's own deck and model inputs of 5586214 with
only the step (or the one setting named) changed, or at N = 10 at tt from the same deck builder with the ring's
table at code 154 (500 MHz at 0.899 V, from oscillator decks of the extracted ring) and vc preset there or 2 mV
either side. All are behavioural oscillator and divider with the rest on transistors, run as `ngspice -b settle.sp`
in a run folder outside the project (FOLDER), two at a time on a machine shared with other simulations. The CPU per
iteration moved with that load by up to 1.8 times, so the Newton iterations compare the cost better than the CPU.

| corner, N | maximum step | time points | iterations | CPU | spread | largest step between cycles | static phase |
|---|---|---|---|---|---|---|---|
| tt, 20 | 400 ps | 25484 | 90501 | 275 s | 8.3 ps | 3.9 ps | -252.9 ps |
| tt, 20 | 200 ps | 31309 | 102751 | 252 s | 1.8 ps | 1.0 ps | -256.2 ps |
| tt, 20 | 100 ps | 37113 | 118343 | 280 s | 2.1 ps | 1.0 ps | -254.9 ps |
| tt, 20 | 400 ps, trtol 1 | 36838 | 127701 | 306 s | 9.7 ps | 1.1 ps | -260.8 ps |
| tt, 20 | 400 ps, 20 ps bridge edges | 26502 | 95815 | 241 s | 18.1 ps | 6.1 ps | -243.9 ps |
| tt, 10 | 400 ps | 19976 | 74969 | 197 s | 12.0 ps | 4.0 ps | -281.1 ps |
| tt, 10 | 200 ps | 22238 | 81811 | 174 s | 1.6 ps | 0.1 ps | -284.6 ps |
| tt, 10 | 100 ps | 30951 | 102924 | 261 s | 8.8 ps | 2.8 ps | -274.9 ps |
| tt, 10 | 50 ps | 49393 | 149433 | 490 s | 2.2 ps | 0.2 ps | -271.2 ps |
| tt, 10, vc 2 mV up | 200 ps | 22232 | 81759 | 186 s | 12.3 ps | 3.4 ps | -295.4 ps |
| tt, 10, vc 2 mV up | 100 ps | 30992 | 103244 | 304 s | 4.1 ps | 1.0 ps | -290.5 ps |
| tt, 10, vc 2 mV up | 50 ps | 49367 | 149627 | 438 s | 36.5 ps | 9.0 ps | -288.2 ps |
| tt, 10, vc 2 mV down | 200 ps | 22099 | 81201 | 189 s | 2.6 ps | 2.4 ps | -274.8 ps |
| ss, 20 | 400 ps | 25245 | 88825 | 240 s | 8.4 ps | 4.4 ps | -385.7 ps |
| ss, 20 | 200 ps | 30256 | 99763 | 222 s | 24.8 ps | 4.5 ps | -368.4 ps |
| ss, 20 | 100 ps | 37165 | 118741 | 441 s | 24.5 ps | 4.3 ps | -370.8 ps |
| ss, 20 | 50 ps | 55923 | 166593 | 486 s | 20.3 ps | 2.0 ps | -360.2 ps |
| ff, 20 | 200 ps | 29888 | 115342 | 252 s | 2.4 ps | 2.4 ps | -216.2 ps |
| ff, 20 | 100 ps | 38178 | 135815 | 280 s | 4.8 ps | 1.9 ps | -219.5 ps |

The CI run's own records at 400 ps (98780 iterations at ff) gave spreads of 7.2, 5.2 and 3.4 ps at tt, ss and ff.
The 400 ps tt and ss rows are reruns of the CI decks, which gave 8.3 against 7.2 ps and 8.4 against 5.2 ps
although the decks are the same, so a single run says little about a spread of a few ps at that step.

## Cause

The jumps between cycles come from the step, not from the loop. Either a smaller maximum step or a tighter
truncation tolerance (trtol 1 in place of 7) takes the jumps between cycles from about 4 ps down to about 1 ps,
while the loop, its inputs and its start are unchanged.

It is not the oscillator's own phase integration. d_osc advances its phase at each time point with the frequency of
that point over the whole step and places its next edge from there. Integrating the recorded vc of the 400 ps tt run
that way and with the trapezoidal rule differs by 0.1 ps a reference cycle, and by less than 0.1 ps from one cycle
to the next. Nor is it the edges of the bridge into the PFD: 20 ps edges in place of 100 ps made the jumps larger.
What moves between cycles is where the time points fall around the feedback edge and the pump pulse, and with them
the charge that the transistor PFD and pump put on vc. In one jump of the 100 ps run at N = 10, vc after the pump
pulse came out 0.33 mV lower than in the cycle before, with both pulse widths within 1.5 ps of that cycle's, which
moved fb by 2.9 ps. The 400 ps step also made the phase stick: at ss the CI run's tail lay flat at -385 ps, but with
200 ps or smaller steps it keeps moving, to -361 ps at 200 ps and -351 ps at 50 ps by cycle 100.

## Fix

The settling run's maximum step is now 200 ps. That costs about 14 % more iterations at tt (12 % at ss and 17 % at
ff, 9 % at N = 10), which puts the run at about 370 s of CPU on the CI run's load against the twin's 480 s. A step
of 100 ps was no better, and 50 ps took the jumps at N = 10 down to 0.2 ps, but not the slip described below, at the
cost of 88 to 99 % more iterations. Tightening trtol to 1 costs 41 to 53 %. An oscillator model with its own analog
phase would not remove what is left, which sits in the transistor PFD and pump.

## What is left

The step does not cure everything. On its way to lock the phase sticks for tens of cycles and then slips by 25 to
35 ps within about 5 cycles, at every maximum step from 400 ps to 50 ps, and the step only decides at which cycle. At
tt, N = 10 it stuck near -330 ps and slipped to about -290 ps. In the slip of the 100 ps run, the PFD's reset overlap
(the up pulse) went between 173 and 182 ps from one cycle to the next, and with it the cycle's mean vc by up to
0.5 mV, while vcap fell smoothly and no logic output changed. When the slip falls in the final 20 cycles the spread
reads 12 to 36 ps, and the run at 50 ps with vc preset 2 mV high held only 18 of the 20 cycles, as an earlier
settling run at N = 10 did (19 of 20). The slip is numerical too. The PFD and pump alone at N = 10 (the
characterisation's charge deck with 5 ps steps, leads of 250 to 360 ps in 5 ps steps) keep the overlap at 183.0 to
183.3 ps with a charge that falls linearly with the lead, and the same settling run with trtol 1 at 400 ps or trtol 2
at 200 ps keeps it within 177 to 179 ps and approaches lock without a slip (113712 and 103056 iterations, 5.5 and
7.2 ps of spread). With trtol 2 at 200 ps the N = 20 runs approach lock smoothly as well, but slowly: over the final
20 cycles the phase still moved from -267 to -256 ps at tt and from -369 to -358 ps at ss (spreads of 11.2 and
11.1 ps, 125559 and 114443 iterations, 39 % and 29 % more than at 400 ps). With the numerics that accurate, 100
cycles are too few for a spread of a few ps (see the second fix below).

At ss the phase is still approaching its lock value over the final 20 cycles, by up to 4.5 ps a cycle in bursts of
the same kind, so the spread there is 20 to 25 ps with every step of 200 ps or less. It stays inside the hold band
of 25 ps either side of the mean (15 ps at most). Run for 140 cycles at 200 ps, the ss deck settled at -357.7 ps
with a spread of 1.5 ps over its final 20 cycles (40712 time points, 135826 iterations, 333 s of CPU). Those 40 %
more cycles would take the run to about 440 s at ss and 510 s at tt on the CI run's load, as long as the twin's 480
s or longer, so the run keeps its 100 cycles. At ff the phase alternates by up to 2.4 ps between cycles at 200 ps.

`signoff sim signoff/gorset.toml loop --corner ss` on 79c24fe, with the settling run at 200 ps, printed hold_cycles
20, static_phase_ps -370.6, settle_lock_cycle 32 and settle_spread_ps 24.6 (against 20, -385.3, 32 and a spread of
5.2 ps in the CI record of 5586214). Its settling run took 369 s of CPU beside the twin's 480 s, on a machine shared
with other simulations, and the whole bench 20.8 minutes of wall time.
At tt (`--corner tt`, on 8815d91, the same settling deck) it printed hold_cycles 20, static_phase_ps -256.2,
settle_lock_cycle 32 and settle_spread_ps 1.8 (CI record: 20, -253.8, 32 and 7.2 ps), with the settling run at 388 s
of CPU beside the twin's 541 s.

The settling deck takes the ratio (settle_deck and settle_first_feedback), with the code and the table given for
that ratio's output frequency, and presets the logic to it with the wrapper's +ratio plusarg, so icp and cth follow.
The loop bench runs it at N = 20.

## Second fix: 150 cycles at trtol 2

What is left after the first fix has two parts. Near lock the phase sticks and slips, which is numerical and goes
with trtol 2. And from the 2 ns start the phase settles with the filter zero's time, R2 C1 or about 21 reference
cycles at tt and longer at ss, so at ss it is still 10 to 15 ps from lock at cycle 100 whatever the numerics. The
settling run now takes 150 cycles at trtol 2 (the loop bench's other runs keep 7), with 200 ps steps.

Runs of the same kind as above, from the CI run's decks of 6f18935 at N = 20 and the N = 10 deck at tt with vc 2 mV
high, extended to 150 or 200 cycles, at 200 ps. They ran four to eight at a time on 8 cores, so their CPU is that of
a loaded machine, as in the sign-off. The spread and static phase are over the final 20 cycles.

| corner, N | cycles | trtol | time points | iterations | CPU | spread | largest step between cycles | static phase |
|---|---|---|---|---|---|---|---|---|
| ss, 20 | 150 | 7 | 43340 | 144284 | 274 s | 1.5 ps | 0.1 ps | -356.8 ps |
| tt, 20 | 150 | 7 | 47854 | 154411 | 543 s | 11.2 ps | 5.2 ps | -251.2 ps |
| tt, 10, vc 2 mV up | 200 | 7 | 44262 | 161519 | 549 s | 1.5 ps | 1.4 ps | -285.1 ps |
| tt, 20 | 150 | 2 | 57465 | 187162 | 610 s | 2.7 ps | 1.4 ps | -248.8 ps |
| ss, 20 | 150 | 2 | 49836 | 166932 | 583 s | 3.1 ps | 0.9 ps | -344.5 ps |
| ff, 20 | 150 | 2 | 51227 | 178190 | 596 s | 0.8 ps | 0.2 ps | -206.9 ps |
| tt, 10, vc 2 mV up | 150 | 2 | 42783 | 152863 | 542 s | 2.2 ps | 0.8 ps | -292.5 ps |
| tt, 10, KLU | 150 | 2 | 42741 | 152862 | 394 s | 1.0 ps | 0.8 ps | -284.8 ps |
| tt, 10, vc 2 mV down, KLU | 150 | 2 | 42786 | 152445 | 386 s | 0.4 ps | 0.0 ps | -281.0 ps |

At trtol 7 a longer run settled at ss, but at tt a slip of 5 ps fell in the final 20 cycles, so length alone does
not do. At trtol 2 every corner and N = 10, from vc at the table's point or 2 mV either side, approach lock without a
slip and end within 3.1 ps, their phase well inside the hold band of 25 ps either side of the mean. At tt and ss the phase
still creeps by 2 to 3 ps over the final 20 cycles, the zero's tail.

We also tried a source with a breakpoint every 5 ps over the 250 ps after each reference edge, so that the PFD's
reset falls on the same time points in every cycle. It made the ss run jumpier (9.0 ps of spread at 150 cycles, steps
of up to 4.7 ps, 67 % more iterations) and left the N = 10 run still approaching lock at cycle 100 (8.4 ps).

The settling run's iterations rise by about 80 % over 100 cycles at trtol 7. In the sign-off of 14183b1 it took 368
to 391 s of CPU. `signoff sim signoff/gorset.toml loop --corner ss` on 37afcaf, beside `make loop-edges` on 4 cores
(a load of about 8), printed hold_cycles 20, static_phase_ps -344.2, settle_lock_cycle 32 and settle_spread_ps 2.2,
with model_static_lead_error_ps 32.1 (54.9 in the CI record of 14183b1, whose settling run had not settled). Its
settling run took 671 s of CPU and ended two minutes after the twin and the struck run (557 s each), so it now sets
the bench's wall time, 17.8 minutes. That deck, run again with KLU in place of the default solver, gave the same
final 20 cycles within 0.1 ps with 9 % less CPU (448 against 492 s, the two side by side), so the settling deck
takes KLU as the loop's other decks do. At tt, with about 12 % more iterations than at ss, the run should stay
near 700 s of CPU under the sign-off's load, inside the 15 CPU minutes for one run.

In the clean-clone CI run of bfcc5be (150 cycles, trtol 2, KLU) the settling run's final 20 cycles spread 4.6, 2.2
and 1.3 ps at tt, ss and ff, with static phase errors of -248.4, -344.2 and -206.4 ps, every cycle held and lock
at cycle 32. The run took 543, 527 and 509 s of CPU. At tt the tail wanders between -250.1 and -245.4 ps, with
steps of up to 1.4 ps from one cycle to the next.
