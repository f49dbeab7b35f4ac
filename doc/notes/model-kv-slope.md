# Model: Kv was the chord of the oscillator table

The model reads the ring's frequency from a table of code, vc and temperature. Its Kv was the chord of that table,
with vc points at 0.30, 0.40, 0.50, 0.60 and 0.70 VDD and bilinear interpolation in code and vc, so Kv was constant
between points and stepped at 0.40 and 0.60 VDD, the edges of the window. The loop sweep's deciding cases lock right
there: the least crossover at the bottom of the window at N = 18 to 20, and the greatest bandwidth at the top at
N = 10. The ring's slope falls towards both edges, because vtoi's input pairs come close to steering fully about
0.2 V from balance, so just above 0.40 VDD the model took the 0.40 to 0.50 chord, about 1.2 times the local slope.
The model therefore overstated the loop gain at the least crossover and hid a failure of bandwidth_low.

## Fix

The table now has vc points at 0.30, 0.38, 0.40, 0.42, 0.45, 0.50, 0.55, 0.58, 0.60, 0.62 and 0.70 VDD (`fit.TABLE_VC`).
At a code, the model mixes the two neighbouring table codes linearly (and the two temperatures, as before) and
passes a monotone cubic Hermite through the resulting column in vc. An inner point's slope is the three-point
slope, limited to three times the smaller of its two chords, and set to zero where the chords change sign. The end
points take their own chord. Kv is the cubic's derivative, so frequency and Kv come from one function and the
bisection for the lock vc sees the same curve as the loop. Outside the table vc is held at the end values with zero
slope, as before. With points 0.02 VDD apart, the slope at the 0.40 VDD point is the table's chord from 0.38 to
0.42 VDD, the span over which the row model_kv_agreement measures the ring.

`fit.node_slopes` and `fit.cubic` do the same arithmetic in Python, and `noise_budget.table_slope`,
`noise_budget.table_frequency` and `fit.table_gain` use them. `kv_hz_per_v` (the reference spur and the noise
budget) is now the model's local slope at the target and mid-window instead of the chord over 0.45 to 0.55 VDD,
which raises it by 2.7 % at ss, 4.7 % at tt and 5.7 % at ff. Where the ring stalled at -40 C above the window and the table takes the window edge's
frequency (osc_stalled_points_cold), the cubic is flat at 0.60 VDD in that table. Only the temperature ramp reads
it, and the ramp still raises no flag.

A curved tuning line in the tests (`tests/cases/model_params_curved.txt`, slopes of 0.66, 0.78 and 0.87 of full
at 0.38, 0.40 and 0.42 VDD) checks the model against the line's derivative. The cubic stays within 0.58 % of it
from 0.395 to 0.405 VDD and from 0.595 to 0.605 VDD, while the chord of the new table misses it by 3.5 to 6.6 %
on either side of 0.40 and 0.60 VDD and the old table's chord by up to 32 %.

## Check against the ring

The model bench takes the crossover and bandwidth cases from the model's loop run and runs the extracted ring
(bias, vtoi, ring, clkbuf and the prescaler load, as in the table's deck) at each case's code, 0.02 VDD below and
above its vc, at the corner's temperature. Each point settles for 50 ns after the step in vc and is measured over
the second half of a 60 ns dwell. The model's Kv at each case comes from the model itself (the `lookup` run). Every
case's figures are printed (kv_ring_KIND_mhz_per_v, kv_model_KIND_mhz_per_v, kv_error_KIND_pct) and the larger
error as kv_error_pct.

## Results

Every figure comes from `signoff sim signoff/gorset.toml model --corner CORNER` with the extracted ring and the
other blocks as schematics. The runs after the change are at 9eb6ea5 (ss), 10e02e9 (tt) and ab11d44 (ff), which
differ only in tests and in how one expression of the slope limit is written. The runs before are at 2041784. That
commit has no Kv check, so its Kv figures come from the check of 9eb6ea5 (`fit.kv_agreement`) run on the deciding
cases, parameters and compiled model of each of those runs.

| Corner | Run | bw_min_mhz | bw_max_mhz | pm_min_deg | Crossover case (N, code, vc/VDD) | Kv ring / model, MHz/V | Bandwidth case (N, code, vc/VDD) | Kv ring / model, MHz/V | kv_error_pct |
|---|---|---|---|---|---|---|---|---|---|
| ss | before | 1.692 | 4.365 | 70.88 | 18, 2, 0.4022 | 444.4 / 527.2 | 10, 131, 0.5991 | 318.2 / 317.2 | 18.6 |
| ss | after | 1.428 | 4.451 | 70.73 | 18, 2, 0.4029 | 445.3 / 442.0 | 10, 129, 0.5922 | 322.7 / 327.3 | 1.43 |
| tt | before | 1.788 | 4.044 | 71.82 | 19, 22, 0.4001 | 439.6 / 534.6 | 10, 182, 0.5989 | 252.4 / 281.1 | 21.6 |
| tt | after | 1.481 | 3.912 | 71.99 | 19, 22, 0.4001 | 439.5 / 440.2 | 10, 173, 0.5654 | 289.1 / 294.4 | 1.84 |
| ff | before | 1.916 | 3.811 | 71.32 | 20, 43, 0.4040 | 471.8 / 553.8 | 10, 236, 0.5994 | 207.5 / 252.6 | 21.8 |
| ff | after | 1.666 | 3.693 | 70.72 | 18, 58, 0.4033 | 429.9 / 433.3 | 10, 216, 0.5328 | 281.7 / 284.8 | 1.12 |

With the ring's Kv the least crossover is 1.428 MHz at ss and 1.481 MHz at tt, so bandwidth_low (at least
1.5 MHz) now fails at both on the model. That failure was there before and the old chord hid it. The fix belongs
to the loop (vtoi's linear range, or a narrower gain spread), not to the model. The greatest bandwidth now falls
inside the window (0.53 to 0.59 VDD) instead of at its top edge, because the ring's slope falls towards 0.60 VDD.

The oscillator decks cost about 2.2 times their former CPU. At ss they took 105 s (125 C) and 118 s (-40 C)
against 50 s and 58 s, at tt 116, 122 and 110 s against 49, 53 and 48 s, and at ff 142 s and 116 s against 67 s
and 57 s. The slope deck adds 18 to 22 s. The whole bench on two cores took 527 s of CPU and 6.1 minutes at ss
(before 419 s and 4.2 minutes), 645 s and 7.2 minutes at tt (before 420 s and 4.4 minutes), and 573 s and
5.7 minutes at ff (before 479 s and 4.7 minutes).
