# Loop bench: the model against the transistor twin

The agreement rows compare the twin (the whole transistor loop started in lock with the reference 500 ps ahead)
with the model started the same way: at the twin's preset vc, on the twin's code, with the twin's first measured
error as its lead. On the loop bench at tt (`signoff sim`, 2026-12-21, transistor runs at 25 ps steps) the phase
record agreed within 13.6 % of the step and vc within 124 % of its excursion, so model_agreement holds and
model_agreement_vc does not.

| cycle | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| transistors, fb - ref, ps | 463 | 310 | 157 | 40 | -37 | -62 |
| model from the preset vc, ps | 464 | 315 | 180 | 79 | 7 | -42 |
| model from its own lock vc, ps | 464 | 345 | 233 | 146 | 84 | 40 |
| transistors, vc from its start, mV | 0 | 5.79 | 5.92 | 4.94 | 3.74 | 1.86 |
| model from the preset vc, mV | 0 | 4.21 | 3.99 | 3.04 | 2.14 | -0.85 |
| model from its own lock vc, mV | 0 | 4.24 | 4.29 | 3.63 | 2.97 | 2.44 |

Two things differ. First, the model's oscillator table runs 0.16 % fast at the twin's vc (its own lock lies at
906.4 mV against the twin's 909.2 mV), so the model started there drifts about 7 mV down to its lock while it
answers the step. That drift is most of the vc error, and it also speeds the model's phase so that it happens to
follow the transistors. Second, the transistor loop answers faster: its first pulse lifts vc by 26 mV within 1.5 ns
and leaves 5.8 mV at the next reference edge, and the phase falls by 152 ps in the first cycle, against 119 to
128 ps in the model. Started from its own lock, the model gives 26.2 % on phase and 33.4 % on vc, so both rows would
fail there. The bench prints those two figures beside the rows (model_error_own_lock_pct and
model_vc_error_own_lock_pct).

The pump alone does not explain the faster answer. With vc forced at 0.9 V, an up pulse of w plus a 190 ps reset
overlap with dn delivers 68.4 fC a ns of w, as the fitted R1 says, with an intercept of -4.6 fC (26.8 fC at
w = 460 ps), so the pump gives a little less than the model, not more. The fitted C2 (1.33 pF at N = 20) includes
0.18 pF of the off legs, whose plates are parked through 1 MOhm and do not follow a nanosecond pulse, and vc carries
capacitance the filter's fit does not see (the R1 legs, vtoi's input, wiring). A probe run of the twin's first
45 ns (the same deck, saving the PFD's up and dn) showed an up pulse of 672 ps and a dn pulse of 191 ps, 465 ps
apart, and vc 26.4 mV above its start 1.5 ns into the cycle. The pump and filter alone, driven with exactly those
widths by ideal complementary edges, rose by 23.0 mV, and at 5 and 10 ns they stayed 17 to 20 % below the loop as
well, while vcap in the loop also rose half as much again. So more net charge reaches the filter in the loop than the
same pulse widths give on a bench. The same pump and filter driven by the PFD itself, with ref 465 ps ahead of fb
(one small deck at tt, 2026-12-21), gave up and dn pulses of 672 and 192 ps as in the loop, and vc rose by 25.9 mV,
held 12.4 mV at 10 ns and 5.6 mV at 20 ns, which is the loop's answer within a few percent. So the extra 13 to 15 %
comes with the PFD's own edges at the pump's gates (upb and dnb against up and dn), not from the filter or the rest
of the loop. The model takes R1 from DC sweeps and the pulse widths from up and dn, and misses that part. A fit of
the charge per cycle against the phase error, with the PFD driving the pump, would give the model the right gain;
it was not built.

If the loop's gain is that much above the model's for small steps, the bandwidth rows, which the model judges, have
less margin than they show (the greatest sampled bandwidth is 4.1 to 4.5 MHz against 5). On the 2 ns step of the
earlier settling run on transistors the model agreed within 5 to 10 %, where a fixed part of each pulse weighs less.
Until the cause is found, model_agreement_vc stays open in `signoff/pending`.

## The fit with the PFD driving the pump

The characterisation now sweeps the phase lead with the PFD driving the pump and filter, and the model adds the
charge that R1 and the pulse widths miss (`doc/notes/model-pump-charge.md`). The sweep also showed that the missing
charge is not a fixed 13 to 15 %: within about 30 ps of lock the pump's gain is 1.4 to 2.7 times R1's, so the
filter was resized. With the old filter and the new model the twin's phase agreed within 8.8, 8.4 and 16.6 % at tt,
ss and ff (the twin records of the loop bench runs on c09a5f0, with the model rerun on them).

## Like for like

The comparison above started the model at the twin's preset vc and took the share of the first error, which holds
the static lead too, and the twin itself did not start in lock. The model now starts at its own lock voltage, each
phase record is taken from its own last cycle as a share of its own step, and vcap is read late in each cycle as its
excursion from the voltage its side started at (doc/design_review.rst, R46), with the twin started in lock
(`doc/notes/loop-twin-start.md`). In the clean-clone CI run of 6f18935 the phase agreed within 2.7, 1.2 and 4.9 % of
the step at tt, ss and ff and vcap within 13.9, 7.7 and 18.1 % of its peak, so both rows are met and
model_agreement_vc has left `signoff/pending`. At ff the model's vcap still rises about 15 % more per unit of step
than the twin's, with its phase a little slower in the first cycles, where fb lags by 300 to 470 ps and the charge
sweeps' leads are sparse.
