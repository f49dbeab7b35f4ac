# Loop bench in two runs

The whole transistor loop costs 20 to 40 ms of CPU a time point, so a settling run on transistors cannot be had
inside the sign-off's budget. The loop bench therefore runs the specification's two runs in its place. The settling
run keeps every block on transistors except the oscillator and the divider, which are behavioural and fitted at the
corner. The transistor runs put the whole loop, extracted ring and all, through 24 cycles started in lock.

## Runs

| run | loop | start | length | figures |
|---|---|---|---|---|
| settle | d_osc and d_fdiv, the rest transistors, logic through d_cosim | reference 2 ns ahead, lock count zero | 100 cycles | hold_cycles, static_phase_ps, settle_lock_cycle, lol_flags_settle |
| twin | whole transistor loop, logic through d_cosim | in lock, lock high, reference 500 ps ahead | 24 cycles | count_errors, correction_sign, power_mw, model_error_pct, model_vc_error_pct |
| struck | as twin | as twin, 100 fC two cycles in | 23 cycles | set_peak_ps, set_recovery_cycles, deposit_model_error_pct |
| struck200 | as twin | as twin, 200 fC two cycles in | 23 cycles | set200_peak_ps, set200_recovery_cycles |

lol_flags is the sum over the four runs. The deposit figures are taken against the twin, whose time points match
the struck runs' up to the strike, and only where the logic's lock output is high at the strike.

## Settling run

The oscillator is a d_osc whose table holds the extracted ring's frequency at the chosen code at 0.35, 0.45, 0.50,
0.55 and 0.65 VDD, from the same oscillator decks as the preset search. The table is scaled by the ratio of the free
run's frequency to the table's own at the preset vc (0.99882 at tt), so the behavioural oscillator also runs at
1.0 GHz at the corrected vc. The run is refused if vc leaves the table. d_fdiv divides by 20 and takes as its delay
the free run's delay from an output edge to the feedback edge (367 ps at tt, against 356 ps from the
characterisation's divider deck). fb reaches the PFD through a dac_bridge with 100 ps edges and 1 kOhm, loaded by
the PFD, the logic's input and the 4 fF wire. vtoi's tail mirror loads ibp and a copy of its input device loads vc,
so the bias and the filter see the load they have in the loop. The oscillator's output is bridged to clk_out as
well, so that hold_cycles counts its edges between feedback edges.

Without a 1 GHz analog ring the step is not held at 20 ps. d_osc places an event at three quarters of every half
period and at every transition, and the output bridge adds two breakpoints an edge, so the steps stay under about
0.4 ns whatever tmax is, and tmax only bounds the filter's quiet stretches. The bench used tmax = 400 ps, and now
uses 200 ps, since the phase in lock jumped by a few ps between cycles at 400 ps (see the note on the settling
run's wobble).

## Measured at tt

We ran the settling deck at tt once with tmax = 400 ps (the bench's) and once with 100 ps, the same deck otherwise,
on a machine shared with other simulations.

| tmax | time points | transient CPU | hold_cycles | static_phase_ps | lock rose | vc range |
|---|---|---|---|---|---|---|
| 400 ps | 24287 (12.0 a ns) | 274 s | 20 | -15.16 | cycle 32 | 0.900 to 0.995 V |
| 100 ps | 36879 (18.2 a ns) | 294 s | 20 | -15.08 | cycle 32 | 0.898 to 0.997 V |

The figures do not move. Cycle by cycle the two records differ by up to 46 ps (about 2 % of the step) in the first
ten cycles, by up to 31 ps over the rest of the acquisition and by at most 0.23 ps over the judged window, and vc
by at most 1.1 mV. The cost of a
point here depends more on the machine's load than on the step, so the coarser step saved only 7 % of the CPU.

Two runs of `signoff sim signoff/gorset.toml loop --corner tt` on the shared machine (load about 8 on 8 cores). The
first had the settling run's reset edge and its refused settling figures (see the note on that edge). The second
printed every figure but the three model agreements, whose model runs are not there yet.

| phase | processes | second run |
|---|---|---|
| preset search and deposit polarity | 4 | 116 s |
| free run beside the characterisation | 1 + 3 | 169 s (characterisation 470 s of CPU) |
| settle, twin, struck and struck200 | 4 | 14.9 min |
| whole bench | | 19.7 min of wall time, 65 min of CPU |

| run | time points | CPU, first run | CPU, second run |
|---|---|---|---|
| settle, 100 cycles | 24287 | 459 s (tmax 100 ps) | 278 s |
| twin, 24 cycles | 27310 | 994 s | 897 s |
| struck, 23 cycles | 26262 | 946 s | 883 s |
| struck200, 23 cycles | 26285 | 953 s | 851 s |

At about 33 ms a point under this load the transistor runs sit at the 15 CPU minutes that no run may pass, and the
first run's twin went over it. They are over the 10 minutes planned for them.

| figure | run | value at tt |
|---|---|---|
| hold_cycles | settle | 20 |
| static_phase_ps | settle | -15.16 |
| settle_lock_cycle | settle | 32 |
| count_errors | twin | 0 |
| correction_sign | twin | 1 (first error 465.6 ps) |
| power_mw | twin | 3.517 |
| set_peak_ps, set_recovery_cycles | struck | 153.3, 6 |
| set200_peak_ps, set200_recovery_cycles | struck200 | 184.8, 7 |
| lol_flags | all four | 0 |
| deposit_charge_fc | polarity deck | 43.04 |

## Step of the transistor runs

At 20 ps the transistor runs sat at the 15 CPU minutes that no run may pass, so we compared three steps on the
whole bench at tt (`signoff sim`, 2026-12-21), the same decks otherwise.

| tmax | twin points | preset error | set_peak_ps | set_recovery | set200_peak_ps | set200_recovery | power_mw | model_error_pct |
|---|---|---|---|---|---|---|---|---|
| 20 ps | 27310 | -2327 ppm | 153.3 | 6 | 184.8 | 7 | 3.517 | not run |
| 25 ps | 22407 | -3052 ppm | 153.8 | 6 | 185.2 | 7 | 3.519 | 13.6 |
| 30 ps | 19830 | -3893 ppm | 153.9 | 6 | 184.5 | 6 | 3.522 | 19.4 |

The 25 ps agreement was computed again from that run's records with the model started as the bench now starts it
(at the twin's preset vc with the twin's first measured error); the 30 ps run made it itself.

The deposit and power figures hardly move, but the coarser step slows the ring itself (the free run's error against
1.0 GHz grows by about 0.08 % for each 5 ps), and at 30 ps the 200 fC recovery moved by a cycle and the model's
agreement came within a point of its limit. The transistor runs use 25 ps, which took 884 CPU s for the twin in the
clean-clone sign-off of b967c91, under the 15 minutes. The settling run keeps its 400 ps, and the 200 fC run, which
feeds a stretch row alone, runs at tt only.
