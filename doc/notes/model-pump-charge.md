# Pump gain near lock, and the filter resized for it

The model took the pump as R1 to the rails for the width of each PFD pulse. Driven by the PFD itself, the pump
delivers more than that near lock. We swept the phase lead at N = 20 at tt, the PFD, hardened pump and filter with
ref and fb each behind two kit inverters, one lead a cycle, and integrated the current into the filter over each
cycle (a scratch deck, 2026-12-21, at 5 ps and again at 1 ps steps, which agreed within 0.05 fC).

| lead, ps (fb after ref) | -80 | -50 | -20 | 0 | 20 | 50 | 80 |
|---|---|---|---|---|---|---|---|
| charge per cycle, fC | -8.0 | -4.8 | -0.9 | 2.5 | 5.8 | 9.1 | 11.7 |
| R1 and the pulse widths, fC | -6.5 | -4.5 | -2.4 | -0.7 | 0.7 | 3.0 | 5.4 |

Beyond about 100 ps the pump follows R1 with a fixed extra charge, +6.7 fC when up leads and -2.6 fC when dn leads.
Between the two the charge changes twice as fast as R1 gives: 156 fC/ns at the crossing (-14 ps) against 68 fC/ns.
The PFD is not the cause, since the difference of the two pulse widths follows the phase lead within about 10 %, and the
switch gates swing rail to rail even for the 190 ps reset pulse. The extra charge comes from the pump's slices in the
reset overlap, where up and dn switches fight over the slice's node. How far that node has been pulled by the
leading switch before the fight starts sets what the fight passes to vc, so both the lone phase and the fight grow
with the phase lead.

This matters for every small-signal figure. The loop sits at the crossing, so its gain at lock is 2.3 times R1's
at N = 20 and 1.9 times at N = 10. With that gain, the old filter (R2 = 173 kOhm / N, C1 = N x 2.4 pF, C2 = C1 / 39)
gave a sampled bandwidth of up to 10.7, 12.3 and 8.6 MHz at tt, ss and ff against the 5 MHz row, and 52.2 degrees
of margin at ss. The bandwidth rows had passed only because the model used R1's gain.

## What the model does now

The characterisation runs the phase-lead sweep above at N = 20 and N = 10 (`fit_charge20`, `fit_charge10`, 15 leads from
-1 ns to 1 ns, 8 ns cycles at 5 ps steps; 10 ps steps stop with a time step too small). It stores the charge beyond
R1 at each lead, and the slope at the crossing as a multiple of the lesser R1 current (`pump_lock_gain_n20`,
`pump_lock_gain_n10`). The event model adds that charge, interpolated in lead and ratio, when the pulses end. The
sampled-loop sweep and the noise budget take the lesser R1 current times the lock gain.

## The filter

We kept the pump, whose currents have their own rows, and scaled the filter to the measured gain. A scan of the
model at the three corners, with the fitted parameters of the old filter scaled, gave these worst cases.

| R2, C1, C2 against the old filter | tt bandwidth, MHz | ss bandwidth, MHz | ff bandwidth, MHz | least margin, degrees |
|---|---|---|---|---|
| 1, 1, 1 | 3.77 to 10.7 | 4.40 to 12.3 | 3.41 to 8.62 | 52.2 (ss) |
| 0.5, 1, 1 | 2.09 to 4.58 | 2.44 to 5.62 | 1.98 to 4.02 | 56.4 (ff) |
| 0.45, 1, 0.7 | 1.96 to 4.21 | 2.26 to 4.99 | 1.88 to 3.79 | 53.6 (ff) |
| 0.42, 1.5, 0.7 | 1.78 to 3.68 | 2.08 to 4.41 | 1.67 to 3.26 | 59.1 (ff) |

We drew the last row first, R2 legs of 72.7 kOhm / weight with switches 2.38 times wider so that the switch keeps
its share of the leg, C1 units of 3.6 pF (42.24 um squares) and C2 legs at 0.7 times the area. Its characterisation
at the three corners (`signoff sim ... model`, 2026-12-21) measured the lock gain again on the new filter.

| corner | lock gain, N = 20 / N = 10 | lock crossing, N = 20 / N = 10, ps | bandwidth, MHz | least margin, degrees |
|---|---|---|---|---|
| tt | 2.28 / 1.92 | -14.3 / -24.6 | 1.81 to 3.73 | 65.4 |
| ss | 2.72 / 1.37 | 14.8 / 3.8 | 1.38 to 4.55 | 66.6 |
| ff | 1.96 / 1.63 | -26.7 / -30.2 | 1.56 to 3.33 | 58.3 |

At ss the crossing lies on the other side of the steep part at N = 20 than at N = 10, so the gain at lock differs by
a factor of two between the two ratios, and the bandwidth spans a ratio of 3.3 where the rows allow 3.33. Scaling
R2 on those parameters moves both ends together: 1.08 times gives 1.46 to 4.96 MHz at ss, 1.10 times 1.49 to
5.07 MHz. The filter is drawn at 1.08 times (78.5 kOhm / weight). Characterised on the drawn filter at ss
(`signoff sim ... model --corner ss`, 2026-12-21) the lock gain at N = 10 came out at 1.40 rather than 1.37, and the
bandwidth spans 1.501 to 4.989 MHz with 68.7 degrees of margin, so both rows hold at ss, by 0.1 and 0.2 %. The remedy lies in the pump: a transfer that stays straight
through the lock point, so that its gain there does not hang on which side of a 30 ps step the loop settles.

## A pump that locks away from the step

The step sits where both switches of a slice turn on together, and the loop locked next to it because the overlap
fight was balanced. A fight that one side always wins moves the lock point away from the step, onto the straight
part of the transfer. We widened the down nmos switch of every slice, nothing else changed, and ran the charge
sweep of the characterisation at the three corners (scratch runs, 2026-12-22, the cells of 6107e90 with the
widened switches, the filter of 317c930).

| down switches | corner | lock crossing, N = 20 / N = 10, ps | gain at lock over R1's, N = 20 / N = 10 |
|---|---|---|---|
| as drawn before | tt | -14 / -25 | 2.28 / 1.92 |
| as drawn before | ss | 15 / 4 | 2.72 / 1.40 |
| as drawn before | ff | -27 / -30 | 1.96 / 1.63 |
| twice as wide | tt | 81 / not run | 1.41 / not run |
| twice as wide | ss | 191 / not run | 1.13 / not run |
| twice as wide | ff | 30 / not run | 1.84 / not run |
| three times as wide | tt | 138 / 140 | 1.09 / 1.07 |
| three times as wide | ss | 278 / 300 | 1.12 / 1.20 |
| three times as wide | ff | 59 / 60 | 1.56 / 1.42 |
| four times as wide | ss | 310 / 372 | 0.96 / 0.96 |
| four times as wide | ff | 66 / 73 | 1.72 / 1.57 |

The steep part is not only the 30 ps around zero. Within about 100 ps of zero lead the charge per cycle rises 1.5
to 1.9 times as fast as R1 gives at every width, because the node has not reached the rail when the second switch
comes on, and beyond it the slope is R1's within 12 %. At ff the fight is short and the down side's win saturates,
so wider switches move the lock point only from 59 to 66 ps there while ss moves out to 310 ps. We drew three times
as wide. The gain at lock then spans 1.07 to 1.56 times R1's, against 1.37 to 2.72 before.

The fight's charge and the up pulse that answers it nearly cancel within each cycle, so the reference spur fell.
With fb delayed by the lock lead in the ripple deck (scratch runs, same cells), the spur was -56.2, -52.6 and
-72.2 dBc at tt, ss and ff, against -50.1, -50.6 and -44.4 dBc with the matched switches and aligned edges. The
characterisation now runs its ripple deck after the charge sweep, at the phase lead where the sweep crosses zero
(`ripple_lead_ps`).

With the new gains the resized filter gave only 1.10 MHz of crossover at tt, so R2 went back up. The model's scan
on the fitted parameters of 317c930 with the new pump's charge tables (R2, C1 and C2 scaled against the filter of
317c930) gave these worst cases.

| R2, C1, C2 | tt bandwidth, MHz | ss bandwidth, MHz | ff bandwidth, MHz | least margin, degrees |
|---|---|---|---|---|
| 1, 1, 1 | 1.10 to 2.10 | not run | not run | 59.7 (tt) |
| 1.8, 1, 1 | 1.77 to 3.46 | 1.85 to 4.39 | 2.34 to 4.81 | 70.5 (ff) |
| 2.0, 1, 1 | 1.96 to 3.92 | 2.04 to 5.06 | 2.58 to 5.49 | 69.4 (ss) |
| 2.0, 0.667, 1.43 | 1.94 to 4.13 | 2.01 to 5.19 | 2.56 to 5.70 | 63.8 (ss) |
| 2.2, 0.667, 1.43 | 2.12 to 4.62 | 2.19 to 5.74 | 2.78 to 6.44 | 61.6 (ss) |

The R2 legs are drawn at 1.75 times (137.4 kOhm / weight), with C1 and C2 kept, which puts both bandwidth rows
about 10 % inside their limits at the corners that bind them.

## Measured on the drawn pump and filter

The clean-clone CI run of 728f4d0 characterised the drawn cells at the three corners. The lock crossing at N = 20
came out at 137.7, 279.0 and 57.7 ps at tt, ss and ff, with the gain at lock 1.08, 1.09 and 1.54 times R1's
(1.06, 0.93 and 1.40 at N = 10). The model bench gave 1.647 to 4.661 MHz over every ratio, code and window position
and at least 70.5 degrees of margin, and the spur was -55.0, -51.6 and -65.0 dBc. On transistors the 100 fC
deposit recovered in 9, 13 and 6 cycles (the ff run had not settled within 21 cycles with the matched switches),
and the model followed the twin's phase within 8.6, 7.8 and 16.6 % of the step. The settling run's static phase
error, the phase lead at which the loop holds, was 114.6, 325.0 and 80.5 ps. The jitter estimate at tt rose from 7.96 to
9.34 ps, mostly from vtoi's flicker noise, because the lower gain at lock leaves a lower crossover.

At ff the lock point still lies inside the 100 ps where the fight's outcome moves with the phase lead, and the gain there
is 1.54 times R1's rather than about 1.1. Wider switches did not move it further (the table above), so a shorter
reset overlap at ff, or a fight settled by a timing offset rather than a strength ratio, would be the next step if
the spread of the gain at lock has to shrink again.

## Steering the down switches off under up

With the down side winning the fight, the loop locked with up leading and only the up pulse moved with the
phase. The gain at lock was then the up current (vdd - vc)/R1, largest at the bottom of the control window,
where the oscillator's Kv/f is largest too, and there the lock lead also slid back towards the steep part. We
swept the charge per cycle of the landed pump at 0.40, 0.50 and 0.60 vdd for N = 20 and 10 at the three corners
(scratch charge decks written by the fit's charge deck at 5 ps steps, leads every 20 ps from -200 to +340 ps and
a few further out, the cells of 2ce3a1b, schematic). The lock lead was 27 to 106 ps at ff and 78 to 217 ps at tt,
and the gain at lock ran from 0.92 to 1.93 times the up current, highest at the ff bottom of the window where
the lock lead was 27 to 31 ps. At ss and 0.60 vdd the lock lead (413 and 450 ps) lay past the dense leads, so
those two slopes are chords. Gain times Kv/f = 1/(vc + 0.51 vdd) spread 2.07 to 2.78:1 across the window.

The down switches are now steered off while up is high. A stage ahead of the slices passes dn on only while up
is low (dn_drive is a NOR of dnb and up, dn_driveb a NAND of dn and upb), and passes up through the same two
gates with their second input held at its passing level, so the rising edges of up and dn see the same gates.
Gate loads on dn and dnb match what up and upb see from the dn gates. The two switches of a slice are never on
together, so there is no fight. With fb leading, dn runs alone from the fb edge to the ref edge and up runs
alone for the PFD's reset overlap, so the loop locks where

    lead x vc / R1 = overlap x (vdd - vc) / R1

and only the dn pulse moves with the phase. The gain at lock is vc/R1, which falls where Kv/f rises. With the
overlap from the pfd bench, the lock leads measured below are 1.15 to 1.39 times what this relation gives at
N = 20 and 1.35 to 1.50 times at N = 10 (for example 235 ps against 194 ps at tt, N = 20, 0.5 vdd). We did not draw the release skew. Steering takes its offset from the reset overlap that the PFD
already has, so no new delay chain adds its own corner spread.

The down gates were resized for the three-times switch, as the review had noted they were not: series pull-ups
of 1.26 to 3.36 um and pull-downs of 0.84 and 1.26 um at 0.15 um length, where they had been 0.42 um at 0.25 um.
Measured from up or dn crossing half the supply to slice 4's switch gate crossing it (scratch timing decks,
N = 20, 0.5 vdd, the cells of 34be76f, schematic), the up and down switches turn on after these delays.

| corner | up, ps | dn, ps | down gate lets go before the up gate turns on, ps |
|---|---|---|---|
| tt | 106 | 111 | 5 |
| ss | 132 | 144 | 19 |
| ff | 81 | 85 | 0 |

A first cut kept the old down gates. Its down switch let go about 50 ps after the up switch came on, and that
short fight made the gain at lock 1.16 to 1.33 times vc/R1 (0.5 vdd, N = 20, three corners).

The sweep of the drawn pump used the same decks with leads every 20 ps from -500 to +60 ps and a few further
out, and with leads every 20 ps down to -680 ps for ss, N = 10, 0.40 vdd, whose lock lead is -520 ps (the cells
of 34be76f, schematic). The lead is fb edge minus ref edge, so fb leads where it is negative. The slope is
fitted over 30 ps either side of the lock lead, and the down current is vc/R1 of the slices that N turns on,
with R1 from the fit's pump gain deck at the same corner.

| corner | N | vc / vdd | lock lead, ps | gain at lock, fC/ns | vc/R1, uA | gain over vc/R1 |
|---|---|---|---|---|---|---|
| tt | 20 | 0.40 | -349 | 54.6 | 58.5 | 0.93 |
| tt | 20 | 0.50 | -235 | 69.8 | 72.3 | 0.97 |
| tt | 20 | 0.60 | -160 | 87.0 | 86.2 | 1.01 |
| tt | 10 | 0.40 | -410 | 27.3 | 29.5 | 0.93 |
| tt | 10 | 0.50 | -274 | 34.8 | 36.4 | 0.96 |
| tt | 10 | 0.60 | -183 | 43.1 | 43.3 | 0.99 |
| ss | 20 | 0.40 | -457 | 45.0 | 47.8 | 0.94 |
| ss | 20 | 0.50 | -311 | 56.1 | 59.0 | 0.95 |
| ss | 20 | 0.60 | -215 | 70.2 | 70.2 | 1.00 |
| ss | 10 | 0.40 | -520 | 21.9 | 23.7 | 0.92 |
| ss | 10 | 0.50 | -346 | 28.1 | 29.6 | 0.95 |
| ss | 10 | 0.60 | -232 | 34.7 | 35.2 | 0.99 |
| ff | 20 | 0.40 | -278 | 67.3 | 71.7 | 0.94 |
| ff | 20 | 0.50 | -187 | 86.6 | 88.6 | 0.98 |
| ff | 20 | 0.60 | -127 | 108.6 | 105.5 | 1.03 |
| ff | 10 | 0.40 | -328 | 33.6 | 36.1 | 0.93 |
| ff | 10 | 0.50 | -220 | 43.0 | 44.6 | 0.96 |
| ff | 10 | 0.60 | -148 | 53.1 | 53.1 | 1.00 |

The gain at lock is 0.92 to 1.03 times vc/R1, and gain times Kv/f spreads 1.28 to 1.32:1 across the window
against the 1.23:1 of vc/R1 alone. The lock lead spans 127 to 520 ps, wider than a fixed 150 ps skew would give,
because the reset overlap itself runs from 162 ps at ff to 233 ps at ss. The static phase error binds nothing,
and 520 ps is far inside the lock detector's 3 ns.

A dn pulse shorter than about 80 ps at ff and 100 ps at tt does not get through the gates. The charge per cycle
jumps by 6 to 8 fC there and is nearly flat (0.1 to 0.4 fC per 20 ps) up to about +20 ps, beyond which the up
pulse carries the phase at (vdd - vc)/R1. The closest lock lead (ff, N = 20, 0.60 vdd, -127 ps) lies about 45 ps
outside the jump. The characterisation's grid of leads (10 to 50 ps apart near zero, then 100, 300 and 1000 ps)
puts its chord between -300 and -100 ps across part of that jump, so the gain at lock must come from leads
dense around the lock lead.

The benches that hold the pump, run on the cells of 34be76f (`signoff sim signoff/gorset.toml BENCH --corner
CORNER`, schematic), keep every row they met before. The filter-leg and PFD-latch deposit rows were already
open and are still not printed by these benches.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| pump_up_current, uA | 68.39 | 52.69 | 87.65 | 50 to 95 |
| pump_down_current, uA | 72.13 | 61.56 | 84.15 | 55 to 90 |
| plain_pump_match, % | 0.04 | 0.65 | -0.21 | -5 to 5 |
| pump_deposit_in, fC | 45.18 | 37.92 | 51.39 | at most 80 |
| pump_deposit_out, fC | 43.20 | 38.98 | 46.16 | at most 80 |
| hold deposits, fC | 49.1 to 54.3 | 45.5 to 49.0 | 51.6 to 60.3 | at most 80 |
| pump_power, uW | 44.82 | 42.37 | 48.28 | at most 250 (tt) |
| pfd_reset, ps | 194.44 | 232.54 | 161.73 | 150 to 250 |
| pfd_dead_zone, % | 99.85 | 106.2 | 97.8 | at least 50 |
| pfd_gain, ps | 16 | 22.2 | 13.7 | at most 30 |

The switches and R1 are unchanged, so the pump's currents are exactly those of the landed pump. The model's
lock gain, R2 and C1 were fitted to the up-led lock and must be refitted for this pump.

## One sweep at three vc for both halves of the model

The characterisation now runs the charge sweep at 0.40, 0.50 and 0.60 vdd for N = 20 and 10, six decks a corner
(`fit_charge_n20_v40` and so on), on a fixed grid of 23 leads from -1 ns to +1 ns that is 30 to 50 ps apart from
-500 to -20 ps, where the steered pump locks, and 100 ps apart to -700 ps. Each deck runs its leads in rising order
(doc/notes/fit-charge-order.md) with a 10 ps step limit. The event model adds each sweep's charge beyond R1 and
the pulse widths at the end of each pulse pair, linear in the lead, in vc between the three sweeps and in the
ratio between 10 and 20. The sampled loop and the noise budget take the down current vc/R1 of the slices times the
gain at lock, which is each sweep's slope fitted over 30 ps either side of its zero crossing divided by the down
current at the deck's vc, interpolated the same way.

A first version took the sampled loop's gain as the slope of the event model's table at a fixed vc. That slope came
out 4 to 11 % above the sweep's own (for example 72.4 against 69.0 fC/ns at tt, N = 20, 0.50 vdd, model bench,
`signoff sim ... model`, commit 6e9e6db), because the table holds the charge beyond R1 with vc as the deck
recorded it, and vc sags by some tens of mV during each pulse while the table's R1 part at a fixed vc does not. The
event model integrates R1 with its own vc, which sags as the deck's does, so its charge follows the sweep, and the
sampled loop now takes the sweep's slope directly.

Model bench on the steered pump and the filter as it was (R2 = 137.4 kOhm / N), `signoff sim signoff/gorset.toml
model`, the cells of 83cca18 with the model of 6e9e6db, then the loop sweep of the model of 35052d7 rerun on the
same fitted parameters:

| corner | gain at lock over vc/R1, N = 20, at 0.40 / 0.50 / 0.60 vdd | least crossover, MHz | greatest bandwidth, MHz | least margin, degrees |
|---|---|---|---|---|
| tt | 0.92 / 0.96 / 0.99 | 1.640 | 3.614 | 72.1 |
| ss | 0.89 / 0.94 / 0.98 | 1.556 | 3.871 | 72.0 |
| ff | 0.93 / 0.97 / 0.98 | 1.759 | 3.450 | 70.0 |

Every row was met, but the least crossover at ss lay only 4 % above its row and the greatest bandwidth 23 % below
its own. A scan of R2 on the same parameters (the model's loop sweep with the fitted legs scaled) gave these worst
cases.

| R2 against 137.4 kOhm / N | tt, MHz | ss, MHz | ff, MHz | least margin, degrees |
|---|---|---|---|---|
| 1.00 | 1.640 to 3.614 | 1.556 to 3.871 | 1.759 to 3.450 | 70.0 |
| 1.15 | 1.860 to 4.228 | 1.768 to 4.601 | 1.988 to 3.959 | 70.3 |
| 1.20 | 1.934 to 4.449 | 1.838 to 4.857 | 2.065 to 4.143 | 69.7 |

Scaling C1 by 0.8 or 1.25 at R2 x 1.15 moved the bandwidths by under 2 % and the margin by about 1.5 degrees. R2 is
now drawn 1.1 times as long (151.1 kOhm / N), which by the scan puts both ends about 13 % inside their rows, and C1
and C2 are kept.
