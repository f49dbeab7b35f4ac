# The model's two halves tied by its own small step

The model has two halves. The event model (PFD, R1 legs with the extra-charge tables, filter and oscillator table)
runs the step, ratio-step, deposit and ramp runs, and every agreement row compares it with transistors. The loop
sweep is a sampled loop whose pump gain is pump_lock_a(n, vc), the down current vc/R1 times the gain at lock that
the characterisation fitted, and it alone decides bandwidth_low, bandwidth_high and phase_margin. Before this
check nothing tied the two, so a gain-at-lock table twice too large moved bandwidth_high and left every agreement
row where it was.

gain_consistency_pct is the event model's own small-signal gain, read the way the transistor twins are read,
against pump_lock_a at the cases that decide the bandwidth rows.

## The measurement

The model bench reads the loop run's worst crossover and worst bandwidth (ratio, code and vc). At each of them it
does the following.

1. A gain_case run prints the code's lock vc (the same bisection inside the window as the sweep), Kv from the
   model's own table (osc_slope), pump_lock_a and the filter at the ratio. The lock vc must match the case's
   printed vc to the 0.1 mV it is printed with.
2. The event model runs 400 reference cycles from lock vc with the first feedback edge on the reference edge. The
   lock lead (fb minus ref) is the mean of the last 20 cycles, which must lie within 0.5 ps of each other and of
   the 20 before.
3. Two 40-cycle runs start from the lock vc with first leads of the lock lead less and plus 30 ps. The record is
   the earlier run less the later one, cycle by cycle, so whatever the preset disturbs cancels. Its first value must
   be -60 ps within 6 ps, so a pair taken the wrong way round fails.
4. The sampled loop is fitted to the record with the pump current as its one free parameter (fit_current of the
   small-step fit). The filter is built from the parameters as the loop-edge and noise scripts build it and must
   match the filter the model printed, and Kv is the model's printed value.

The figure is the larger of the two cases' |I_fit - pump_lock_a| / pump_lock_a. Each case's ratio, code, vc, lock
lead, Kv, fitted and model currents, misfit and error are printed beside it (gain_crossover_* and
gain_bandwidth_*). The margin case is not taken, because the row ties the gain of the bandwidth rows.

Because the fit uses the model's own Kv, an oscillator table that is wrong moves both halves together. That is
row model_kv_agreement's part, not this one's.

## Figures

Model bench, `signoff sim signoff/gorset.toml model --corner CORNER` at commit d1cf5f9, one run per corner. The
model was fitted from the schematic blocks and the extracted ring, and all figures below come from the model.

| corner | case | ratio | code | vc, V | lock lead, ps | Kv, MHz/V | fitted, uA | pump_lock_a, uA | misfit, % | error, % |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | crossover | 19 | 22 | 0.7201 | -363.1 | 534.6 | 48.51 | 49.92 | 0.27 | 2.82 |
| tt | bandwidth | 10 | 182 | 1.0780 | -185.4 | 281.1 | 42.94 | 43.05 | 0.07 | 0.26 |
| ss | crossover | 18 | 2 | 0.6877 | -469.5 | 527.2 | 39.45 | 37.30 | 0.13 | 5.78 |
| ss | bandwidth | 10 | 131 | 1.0245 | -233.9 | 317.2 | 35.59 | 34.43 | 0.05 | 3.38 |
| ff | crossover | 20 | 43 | 0.7635 | -283.3 | 553.8 | 65.11 | 66.12 | 0.09 | 1.53 |
| ff | bandwidth | 10 | 236 | 1.1329 | -149.8 | 252.6 | 52.07 | 52.72 | 0.07 | 1.23 |

gain_consistency_pct is 2.82, 5.78 and 1.53 % at tt, ss and ff against the 10 % row. The three runs took 429, 383
and 400 s of CPU (user) and 7:12, 6:26 and 6:43 of wall time on one core, nearly all of it the characterisation.
The check itself adds about a second of vvp to the bench.

At ss the event model's lock sits 469.5 ps early at N = 18. At a fixed vc its charge per cycle rises there by
vc/R1 plus the extra-charge table's slope, 42.3 + 0.8 uA. The event model integrates R1 with its own vc, which
sags during the 700 ps dn pulse, so its small step reads less than that. pump_lock_a takes the sweep's slope, 0.88
times vc/R1 (37.3 uA). The case's vc lies 3.7 mV above the table's 0.40 VDD point, and vc dips below that point
during each pulse, where the table's Kv is lower. With the table's 0.30 VDD column moved onto the line through 0.40
and 0.50 VDD, so that Kv does not fall there, the fit reads 40.7 uA and the error is 9.1 % (a scratch run of the
gain check on the same fitted parameters, model only, commit d1cf5f9). A table whose Kv is continuous at the
window's edge, as design review R50 asks, would therefore bring the ss figure close to its row.

The step and the record length move the ss figures little. On the fitted ss parameters of commit 2041784 (model
only), steps of 20, 60 and 120 ps with records of 16, 40 and 100 cycles gave 4.8 to 6.0 % at the crossover case
and 3.1 to 3.6 % at the bandwidth case, with misfits under 0.2 % of the step.

## Tests

The unit tests (tests/test_gain_consistency.py) cover these cases:

- A sampled-loop record with a known current comes back within 1e-4, at ratio 20 and at ratio 14 with parked units.
- A model current half or twice the fitted one gives an error of 100 or 50 %.
- A swapped pair fails, and so do a pair not 60 ps apart, unequal, empty and non-finite records, an unsettled
  lock and garbled or missing model output.
- The worst case is picked in both orders.
- On a straight-line table with no extra pump charge (tests/cases/model_params_gain_wide.txt), the widest loop
  locks 98 ps late above mid-supply, where the up side carries the phase. The pair then reads (vdd - vc)/R1
  against pump_lock_a's vc/R1, an error of 1 - 0.7227/1.0773 = 32.9 % (35.3 % measured).
- The fitted ss parameters (tests/cases/model_params_ss_fitted.txt) give 5.8 %, and the same file with the six
  gain-at-lock values doubled gives 53 %, which is the case that design review R51 names.

## Fit overflow

The small-step fit searches currents up to 10 mA on a log grid. Far above the loop's own current the sampled loop is
unstable, and over a record of some hundreds of cycles its errors overflowed to inf and then nan. argmin took the
nan as the best point, and a nan misfit passed the misfit limit. On a 600-cycle record of a 55 uA loop the fit
returned 1.6 mA. An unstable candidate's cost is now inf, and a misfit that is not a number fails.

## Reading the deciding cases

Icarus pads the kind that the loop sweep prints to the width of the longest one ("worst    margin"), which the
deciding-case reader does not accept. The gain check squeezes the spaces after "worst" before it reads the cases.
