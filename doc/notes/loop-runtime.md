# Loop bench: where the time goes

The first loop ran its struck and unstruck runs for about 85 reference cycles each, 31 CPU minutes apiece at tt. We
profiled a short piece of that deck (fixed control levels, 138 ns, which is 28 ns of start and about 5.5 reference
cycles of the loop) with `rusage all` at tt, on this machine while it was busy with other simulations.

| item | value |
|---|---|
| time points | 7281 (7100 accepted, 181 rejected), 52.6 a ns |
| Newton iterations | 31158, 4.3 a time point |
| device load | 137 s of the 187 s transient (73 %) |
| matrix factor and solve | 25 s and 12 s |
| truncation error | 4.7 s |
| parse and subcircuit expansion | 24 s a run |

The step is pinned at tmax = 20 ps (50 steps a 1 GHz cycle, trap), so the points are set by the run's length and
almost all of the cost is evaluating some 700 kit transistors about four times a point. We tried the following on
the same piece.

| change | result |
|---|---|
| reference as a PULSE with the same edges in place of the PWL | same points and iterations, same edges to 0.1 fs |
| `option sparse` in the control block | same points, same waveform |
| `bypass=1` | device load 24 % shorter, but vc ended at 0.754 V in place of 0.918 V and 14 output edges were lost, so it is not used |
| `reltol=2e-3` | 4 % fewer iterations, not worth the looser tolerance |
| `abstol=1e-10 vntol=1e-5 chgtol=1e-13` | 6 % fewer iterations, not used for the same reason |

The deck already saved only the seven vectors that are measured, and we did not time that separately.

The logic costs more than its own simulation. Any XSPICE event instance in the deck (d_cosim, or only an
adc_bridge, a d_buffer and a dac_bridge) makes ngspice cut its steps at every ring edge, so a running loop takes
69.5 points a ns in place of 50.8 (the median step falls from 20 ps to 14.5 ps), about 37 % more CPU. The cut is the
same with the bridges' inputs grounded or the output bridges removed. We first read the unchanged count under
`trtol` of 14 or 28 as a sign that the truncation error was not the cause; that reading was wrong, see below.
`irreversible=0` on d_cosim removes the cut but the logic's outputs never arrive, so it is not usable.

### Cause and cure of the step cut

ngspice lowers the truncation tolerance trtol from its default of 7 to 1 in any deck that holds an XSPICE 'A'
instance, after the options are read, and says so in the log: "Reducing trtol to 1 for xspice 'A' devices". An
`.options trtol` line is overwritten by it, which is why 14 and 28 changed nothing. The control-language variable
`xtrtol` sets the value used in its place ("Override trtol to 7 for xspice 'A' devices").

What we ran, on the ring, its buffer and the prescaler alone for 60 ns at tt (runs in a scratch folder):

| deck | tmax | time points |
|---|---|---|
| no XSPICE instance | 20 ps | 3060 |
| one idle adc_bridge, or one d_pullup alone | 20 ps | 3612 |
| no XSPICE instance | 100 ps | 949 |
| no XSPICE instance, trtol = 1 | 100 ps | 1968 |
| one d_pullup | 100 ps | 1968, the same with trtol = 50 |
| one d_pullup, `set xtrtol=7` | 100 ps | 949 |

A lone d_pullup, which has no analog port at all, gives exactly the count of trtol = 1, so the whole cut is the
lowered tolerance. The loop decks now `set xtrtol=7`, the default that the oscillator, pump and every other run of
the project use. On 150 ns of the settling run at tt with the logic (the machine otherwise quiet):

| settling run piece | time points | Newton iterations | CPU |
|---|---|---|---|
| trtol lowered to 1 | 13899 | 54312 | 257 s |
| `set xtrtol=7` | 7963 | 34819 | 192 s |

The feedback edges of the two runs agree within 16.5 ps over the 150 ns, the output edges within 15.7 ps, and vc
within 1 mV. `option klu` in place of Sparse 1.3 made no difference (103.6 s against 104.3 s for 100 ns at ff).

## The split

What is left is the length of each run, so each corner's loop is now four runs side by side, all started from the
same preset and the same free-running first feedback edge.

| run | start | length | figures |
|---|---|---|---|
| settle | reference 2 ns ahead, lock count at zero | 56 cycles | step response, the lock output's rise, hold over the final 20 cycles, static phase, power, model agreement |
| struck | in lock, lock high | 42 cycles | 100 fC at cycle 1, hold over the final 20 cycles |
| struck200 | in lock, lock high | 22 cycles | 200 fC at cycle 1, its recovery (a stretch row) |
| twin | in lock, lock high | 22 cycles | the reference for both deposits' displacement |

The 100 fC run is as short as the rules allow: one quiet cycle, then the 20 cycles after the deposit that lock is
not judged in, then the 20 that judge it. The twin and the 200 fC run stop once the recovery has been judged. The
twin carries the same strike source with zero charge, so its time points match the struck runs' exactly up to the
strike and the displacement before it is zero.

Every run also pays about 2 cycles of start (the bias and ring start after the logic's outputs arrive) and about
25 s of parsing.

## Measured at tt

The four runs went side by side at tt on this machine while other simulations shared it (load 8 to 17 on 8 cores),
started by hand from the decks the bench wrote after `signoff sim` stopped the bench at its 40-minute time-out.

| run | time points | CPU | wall |
|---|---|---|---|
| settle | 73514 | 28.5 min | 33.7 min |
| struck | 83140 | 32.5 min | 37.7 min |
| struck200 | 83226 | 32.4 min | 37.7 min |
| twin | 83217 | 32.5 min | 37.7 min |

With the logic in, a running loop takes about 93 points a ns, so each run costs about 42 CPU s a reference cycle
here, and every run is well over the 20 CPU minutes aimed for. The split alone does not get there while the XSPICE
step cut stays. Note also that the settling run holds only 17 of its final 20 cycles within 25 ps: the phase is still
drifting from -124 ps to -60 ps on the filter zero's tail over cycles 17 to 37.

The settling run was then lengthened to 46 cycles, which moves its judged window past most of that tail (from the
same record, the error moves by about 40 ps over cycles 24 to 43), and the twin and the 200 fC run were shortened
to 22 cycles. Each loop run is still over 20 CPU minutes, which is listed in signoff/pending.

## With the step cut cured, the logic in all four runs

With `set xtrtol=7` the logic costs no more time points than held controls, so all four runs have it again: the
struck runs and the twin start with the wrapper's lock output high, and each deposit is judged only where that
output is high at the strike (figures lock_at_strike_struck and lock_at_strike_struck200). lol_flags counts the
flags raised in all four runs.

`signoff sim signoff/gorset.toml loop --corner ff` (settling run 46 cycles), with two vco benches of the crossings
sweep sharing the machine (load about 6 on 8 cores):

| run | time points | CPU |
|---|---|---|
| settle, 46 cycles | not read | 1961 s |
| struck, 42 cycles | 47431 (4.7 Newton iterations a point) | 1850 s |
| struck200, 22 cycles | 25806 | 1046 s |
| twin, 22 cycles | 25807 | 1035 s |

The whole bench took 2311 s of wall time and 6652 s of CPU, its characterisation 311 s. A running loop now takes
about 54 points a ns, but with six simulations on the machine each point cost about 39 ms against 19 ms on the
quiet machine (100 ns of the loop at ff alone: 5468 points in 104 s), so CPU time on this machine depends on its
load by about a factor of 2, and the settling and 100 fC runs stay over 20 minutes when the sign-off shares it.

That run held only 18 of the final 20 cycles of the settling run within 25 ps (the struck run held 20): after the
2 ns step the phase undershoots to -245 ps at cycle 10 and returns to about -35 ps with a time constant of about 15
cycles, so over cycles 27 to 46 it still moved from -100 ps to -46 ps. The settling run now runs 56 cycles, which
starts the judged window about 35 ps from the final value.

## In the sign-off

The clean-clone `.ci/run` of commit f462472 ran all three corners' loops beside every other bench (load up to 23
on 8 cores). Every loop row was met, the settling runs held 20 of 20 cycles, and the bench printed these CPU times:

| run | tt | ss | ff |
|---|---|---|---|
| settle, 56 cycles | 2372 s | 2247 s | 2630 s |
| struck, 42 cycles | 1940 s | 1833 s | 2146 s |
| struck200, 22 cycles | 1178 s | 1079 s | 1320 s |
| twin, 22 cycles | 1188 s | 1082 s | 1327 s |

The loop bench took 4494, 4330 and 4707 s of wall time, and the whole `.ci/run` 5466 s. Its time-out is now 160
minutes, twice the longest of these.

## Attempts on the 20-minute aim

| attempt | what changed | result |
|---|---|---|
| 1 | one long run a corner split into four side-by-side runs | 28.5 to 32.5 CPU minutes a run at tt (table above) |
| 2 | the struck runs and the twin with the controls held at the logic's preset levels, no XSPICE | the landing sign-off took 6173 s and failed at ff, where those decks' operating point printed a recovered singular-matrix warning at lockwin's servo node |
| 3 | `set xtrtol=7`, the logic back in all four runs, settling run 56 cycles | 1079 to 2630 CPU s a run and 5466 s for the whole `.ci/run` (table above) |

The points a run needs are now set by its length at 50 steps a cycle, and what is left is the cost of a point when
the sign-off fills the machine. The aim stays open in `signoff/pending`.

With the extracted ring in every loop run (clean-clone sign-off of adfde2f), the settling runs took 2434 to 2954 CPU s
and the 100 fC runs 1860 to 2332 s, about a quarter more than on the schematic ring, although the ring's fingers are
merged into one instance each (scripts/merge_fingers.py). Magic's own netlist had cost twice as much in a single
oscillator deck. The loop bench took 4480 to 5097 s of wall time a corner, and the whole .ci/run 6347 s.

## The preset search and the characterisation

Before its four runs start, each corner's bench finds the code, the tuning gain, the strike's polarity and the
free-running frequency. On the sign-off's load that search took 8 to 11 minutes, in four rounds of oscillator runs.
The code's neighbours and its tuning points now go in one round after the line through codes 0 and 128, and the
polarity runs beside it, so the search takes two rounds and the free run.

Running the model's characterisation beside the search as well, as a first try, made the search itself slower: in
the clean-clone run of 75803e0 its oscillator runs took 5 to 8 minutes each beside the characterisation's, and the
tt search lasted 14 minutes. The characterisation then went back beside the loop runs, first at nice 10, since it
only feeds model_error_pct. In the clean-clone run of 8d70859 the tt search reached its free run after 7 minutes,
and the characterisation's runs, at nice 10 on a load of about 25, took an hour but ended 5 to 10 minutes before the
settling runs, so they stay at nice 10.

| attempt | what changed | result |
|---|---|---|
| 4 | preset search in two rounds, the two configurations and the tests side by side in `.ci/run` | see the README's run-time table for the clean-clone run of 8d70859 |

## Two-run form

The 56-cycle settling run on transistors and the 42-cycle struck run with its own lock window are gone. The bench
now runs the settling run on a behavioural oscillator and divider and three 23 to 24-cycle transistor runs started
in lock, never more than four ngspice processes at once, as described in the note on the loop bench in two runs.

## Matrix solver

The transistor runs solve about 700 devices with the logic beside them. We ran the first 60 ns of the tt twin deck
twice on a quiet machine (2026-12-21), with the default sparse solver and with `.options klu`: both took 2638 time
points and 12020 iterations, v(vc) agreed to nine digits at 60 ns, and the transient took 64.8 s against 55.7 s of
CPU. Most of a point's cost is in the devices' models, so the solver gives 14 %. The transistor runs use KLU; the
noise budget's decks keep the default solver, since KLU breaks `.noise`.
