# Gorset

Gorset is a radiation-tolerant integer-N charge-pump PLL for SKY130. It multiplies a 50 MHz reference by
N = 2P + S (10 to 20) to give 0.5 to 1.0 GHz in 50 MHz steps, as the per-tile clock of a many-core processor whose
voltage and frequency scaling changes the ratio. The pump and loop filter are the single-event-hardened,
voltage-based pair described in the dissertation on single-event transients in phase-locked loops (Chapter II, "The
Charge Pump and Loop Filter", and Chapter V): transmission gates switch a small node to a rail, and a series
resistor R1 keeps that struck node away from the control voltage. There is no current source in the pump, so a
strike cannot disturb a bias node, and the charge that a strike can push into the filter is limited by the junctions
that clamp the small node. Supply is 1.8 V ± 5 % and temperature -40 to 125 °C. The ring oscillator with its 8-bit
bank is drawn (`layout/ring.tcl`), and every bench that holds the ring simulates its extracted netlist.

```
 ref_clk ──► pfd ──up/dn──► vcp (R1 slices) ──vc──► lpf (R2 slices, C1, C2) ──vcap
              ▲                 ▲                │                                  │
              │ fb              │ pen, icp       ├──► vtoi ──► ring + bank ──► clkbuf ──► clk_out (100 fF)
              │                 │                │     ▲ ibias       │ code
        counters (P, S) ◄── presc ÷2/3 ◄─────────┼─────┼─────────────┘ tap
              ▲                                  │   bias (constant gm) ──► lockwin ibias
              │                                  │
              │       vwin taps 0.40, 0.49, 0.50, 0.51, 0.60 VDD, hold divider on vcap
              │                 └──► cmp × 4 on vcap ──► logic
              │      up/dn ──► lockwin (slip, 3 ns referred to Tref) ◄── clr ──► logic
        logic (rtl/, SystemVerilog at ref_clk): registers, band search, sequencer, lock detector, drift tracking
```

## Results

The figures below were printed by one sign-off run, `.ci/run` on a clean clone of commit e604ec0 (2026-12-23), at
the sign-off corners tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C).
Every binding row that is built was met, and the chip's configuration ended SIGNOFF OPEN, since the rows not built
yet stand open in `signoff/pending`; its three planted faults were caught. The
ring with its bank is drawn and extracted (capacitance only), and the vco, bank, model, noise and loop benches
simulate that extracted ring, marked "extracted ring" below, with every other block on its schematic. The other
circuit figures come from the schematic, simulated with junction areas and estimated wire loads. Model figures come
from the real-number model (model/), whose parameters the model bench fits at each corner from block simulations,
the extracted ring among them, with the pump fitted slice by slice and the filter leg by leg. The jitter figure is an
estimate from simulated sensitivities and device noise (noise bench at tt), not random jitter from a transient. The
flow figures come from the routed layout of the logic.

The loop bench runs the specification's two runs at N = 20, each with the logic inside it through ngspice's
d_cosim. The settling run has a behavioural oscillator and divider (XSPICE d_osc with the extracted ring's tuning
at the chosen code, and d_fdiv with the divider delay measured at the corner) and every other block on transistors.
It starts with the reference 2 ns ahead and the lock detector cleared and runs 150 cycles with a 200 ps step limit
and a truncation tolerance of 2 (`doc/notes/loop-settle-step.md`).
A cycle of the final 20 is held when its phase error lies within 25 ps of the window's mean and it counts 20 output
edges. The logic's lock output rose at cycle 32 at every corner. The transistor runs start in lock, with the PFD,
the logic's lines and the comparators' inputs preset to their locked state (`doc/notes/loop-twin-start.md`), and put
the whole loop, extracted ring and all, through 23 or 24 cycles with the reference 500 ps ahead: an
unstruck twin, which gives the count, the correction, the power and the model's agreement, and a run struck with
100 fC at the switch node of the largest pump slice two cycles in. A 200 fC run, for the stretch row, runs at tt
only. Each figure names its run.

| Row (bench, run, source) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Highest frequency in the window, GHz (vco, extracted ring) | at least 1.0 | 1.410 | 1.103 | 1.786 |
| Lowest frequency in the window, GHz (vco, extracted ring) | at most 0.5 | 0.312 | 0.254 | 0.379 |
| Least overlap of adjacent codes, % (vco, extracted ring) | at least 10 | 20.2 | 20.4 | 20.0 |
| Largest one-code step, % (vco, extracted ring) | at most 2 | 1.059 | 1.270 | 1.123 |
| Largest one-code step with mismatch, 8 samples, % (bank, extracted ring) | at most 2 | 1.059 |  |   |
| Reference spur, dBc (model, from the pump's ripple at the lock lead and the extracted ring's gain) | at most -32 | -52.0 | -50.1 | -56.3 |
| Least sampled crossover, MHz (model, with the pump's gain at lock and Kv the ring's local slope) | at least 1.5 | 1.890 | 1.727 | 1.992 |
| Greatest sampled closed-loop bandwidth, MHz (model, with the pump's gain at lock and Kv the ring's local slope) | at most 5 | 4.070 | 3.987 | 4.055 |
| Least phase margin, degrees (model, with the pump's gain at lock) | at least 55 | 71.8 | 71.5 | 71.2 |
| Settling after a one-step ratio change, µs (model) | at most 2 | 1.510 | 1.890 | 1.191 |
| Loss-of-lock flags through the temperature ramp (model with the logic) | 0 | 0 | 0 | 0 |
| Integrated jitter at 1.0 GHz, 10 kHz to 25 MHz, ps rms (noise, an estimate from simulated sensitivities and device noise) | at most 15 (stretch 12) | 8.80 | | |
| Cycles held in lock of the final 20 (loop, settling run, behavioural oscillator and divider) | at least 20 | 20 | 20 | 20 |
| Cycles of the first ten whose output edges do not number 20 (loop, twin, extracted ring) | 0 | 0 | 0 | 0 |
| Sign of vc's correction of a 500 ps lead (loop, twin, extracted ring) | +1 | 1 | 1 | 1 |
| Phase displacement from 100 fC, ps (loop, struck run, extracted ring) | under 1000 | 159.8 | 151.1 | 165.2 |
| Recovery from 100 fC to 5 % of peak, cycles (loop, struck run, extracted ring) | at most 20 | 10 | 10 | 16 |
| Recovery from 200 fC, cycles (loop, 200 fC run at tt, extracted ring, stretch; peak 191.8 ps) | at most 20 | 10 | not run | not run |
| Power at 1.0 GHz, mW (loop, twin's last ten cycles, extracted ring) | at most 9 at tt | 3.67 | 3.01 | 4.57 |
| Model against the twin's phase, like for like, % of the step (loop) | at most 20 | 1.1 | 1.2 | 2.0 |
| Model against the twin's vcap, like for like, % of its peak (loop) | at most 20 | 9.9 | 9.0 | 11.1 |
| Model's static lead less the settling run's, ps (loop) | within ±50 | 12.7 | 30.5 | 11.6 |
| Model's Kv against the extracted ring's slope at the deciding cases, % (model) | at most 5 | 0.35 | 0.11 | 0.28 |
| Model's own small step against its pump gain at lock at the deciding cases, % (model) | at most 10 | 3.2 | 9.2 | 1.7 |
| Model's peak displacement for the charge reaching vc against the 100 fC run's, % (loop) | at most 20 | 4.0 | 2.2 | 0.4 |
| Loss-of-lock flags in the loop runs (loop, logic through d_cosim) | 0 | 0 | 0 | 0 |
| Static phase error, ps, untrimmed, negative with fb ahead (loop, settling run) | none | -250.3 | -340.2 | -203.9 |
| Spread of the settling run's final 20 cycles, ps (loop, settling run) | none | 2.5 | 1.6 | 0.1 |
| Pump current's departure from N/20 of its N = 20 value at N = 10 and 15, % (pump_dc, schematic) | at most 5 | 0.29 | 0.16 | 0.39 |
| Failed checks of the logic bench (logic, Icarus around the model) | 0 | 0 | | |
| Outputs unknown after reset (logic, Icarus) | 0 | 0 | | |
| Routing, antenna and unrouted-net violations (flow, routed layout) | 0 | 0 | | |
| Worst setup / hold slack at the slow corner (ss, 100 °C, 1.60 V), ns (flow, 5 % derate) | at least 0 | 0.309 / 0.594 | | |
| Worst setup / hold slack at the fast corner (ff, -40 °C, 1.95 V), ns (flow, 5 % derate) | at least 0 | 2.885 / 0.146 | | |

In the PFD's reset overlap both switches of a pump slice used to fight over its node, and the pump's charge per
cycle rose up to twice as fast as R1 gives within about 100 ps of zero lead. The pump now steers each slice's down
switch off while up is high, so the two never fight. The loop locks with fb leading by 127 to 520 ps over the window,
the ratios and the corners (the static phase error below, negative with fb ahead), the dn pulse carries the phase,
and the gain at lock is 0.88 to 0.99 times the down current vc/R1. That current falls where the oscillator's Kv/f
rises, so their product spreads about 1.3:1 across the control window (`doc/notes/model-pump-charge.md`). The
characterisation sweeps the phase lead with the PFD driving the pump at 0.40, 0.50 and 0.60 VDD for N = 10 and 20
(six decks a corner, `fit_charge_n20_v40` and so on). The event model adds each sweep's charge beyond R1 at the end
of each pulse pair, and the sampled-loop sweep and the noise budget take each sweep's slope at its lock lead, fitted
over 30 ps either side, both interpolated in vc and the ratio. The ripple for the spur is taken with fb at the lock
lead.

The bandwidth rows are decided at the window's edges. The model's loop sweep puts every least crossover at N = 18
or 19 at the window's bottom and every greatest bandwidth at N = 10 at its top, and the model's Kv there is the
ring's local slope: the oscillator table is dense at the window's edges (0.38, 0.40, 0.42, 0.58, 0.60 and 0.62 VDD
among its points) and a monotone cubic through each code's column gives the frequency, whose derivative is Kv
(`doc/notes/model-kv-slope.md`). The table's old chord across 0.40 VDD was 1.2 times the local slope and hid a least
crossover of 1.43 MHz at ss. vtoi now holds the ring's Kv at the window's bottom: its input pairs are degenerated and
run on saturated tails, with a clamp pair of their own, so Kv at 0.40 VDD lies within 1 to 7 % of Kv at 0.45 VDD on
the extracted ring where it lay 18 to 20 % below before (`doc/notes/vtoi-linear-range.md`). The model bench checks
its Kv against the extracted ring at the deciding cases (row model_kv_agreement) and its own event model's small step
against the sampled loop's pump gain there (row model_gain_consistency, `doc/notes/model-gain-consistency.md`).
`scripts/loop_edges.py --positions crossover bandwidth` runs small-step twin pairs on transistors at each corner's
deciding cases. On the cells before the wider linear range it gave a least crossover of 1.578 MHz at ss and
1.589 MHz at tt and a greatest bandwidth of 4.681 MHz at ss (`doc/notes/loop-edges-deciding.md`). On the landed
cells at ss, where both rows had the least room, it gives 1.868 MHz and 3.953 MHz, each the mean of two pairs within
3.3 % of each other and both at least 10 % inside their rows, and at tt a least crossover of 1.939 MHz
(`doc/loop-edges-deciding.md`, transistors with the extracted ring). At tt the greatest-bandwidth pairs read 3.655 to
3.948 MHz but lie 7.7 % apart, so that case has no figure, and ff has not been run on the landed cells; both stand
open in `signoff/pending` (review-R49).

`make loop-edges` measures the transistor loop's small-signal gain at the bottom, middle and top of the window at
tt, ss and ff: two twins whose reference leads differ by 60 ps near the lock lead, differenced cycle by cycle and
fitted by the sampled loop with the pump current as its one free parameter. On the landed pump it gave 1.59 to 1.73
times the model's current at the window's bottom and 0.80 times at the top at ss (`doc/loop-edges-before.md`). On
the steered pump (`doc/loop-edges.md`, one run of c888665 on the present cells, with the twins started in lock) the
twins' current lay within 10 % of the model's in both pairs at the bottom and top at tt, at mid-window at ss and at
the bottom at ff, and 0.88 to 1.13 times the model's in one pair or both at mid-window at tt and ff and at the top at
ss. The two pairs of one position differ by up to 27 % themselves. The twins' sampled bandwidths at N = 20 are 2.30
to 4.20 MHz. The top at ff failed: its free run's operating point printed an error from the lock window's resistor
on the way to convergence, which the script counts as a failed run. The miss stays in `signoff/pending`
(review-R43). Run once more on the landed pump, the corrected model gave 125 and 209 µA
at the window's bottom at tt and ff against the twins' 105 to 114 and 196 to 199 µA, and a greatest bandwidth of
8.19 and 13.49 MHz there (`doc/notes/model-pump-charge.md`).

The agreement rows compare the model with the twin like for like. The model starts at its own lock voltage with
the twin's first error, each phase record is taken from its own last cycle as a share of its own step, and vcap is
read 0.9 of a period after each reference edge as its excursion from the voltage its side started at, per unit of
its step (doc/design_review.rst, R46). The model follows the twin within 2.7, 1.2 and 4.9 % of the step on phase and
13.9, 7.7 and 18.1 % of the peak on vcap at tt, ss and ff, and its static lead lies 12.8, 32.1 and 14.9 ps from the
settling run's. At the window's edges (`make loop-edges`, the difference of two twins 60 ps apart, so the start
that both share drops out) the model agreed within 3.0 to 16.1 % of the step on phase and 3.6 to 16.0 % of the peak
on vcap at the 7 positions the run reached, with ff top failed and ss bottom out of reach (`doc/loop-edges.md`). The zero-step twin (`make
zero-step`, `doc/zero-step.md`), started at its own locked lead, held its phase within 2.4, 0.5 and 0.4 ps over 24
cycles at tt, ss and ff. At tt single feedback edges move by 1.5 to 1.9 ps with the solver's 25 ps time grid, and the
best of three attempts is 2.2 ps against the 2 ps aimed for (`doc/notes/loop-twin-start.md`). The settling run's
phase jumped between cycles by up to 4 ps with its old 400 ps step, and near lock it stuck and slipped by 25 to 35 ps
while the charge of the transistor PFD and pump moved with the time points. It now runs 150 cycles at a truncation
tolerance of 2, and its final 20 cycles spread 4.6, 2.2 and 1.3 ps at tt, ss and ff in the clean-clone CI run of
bfcc5be; runs at N = 10 at tt outside the sign-off gave 0.4 to 2.2 ps (`doc/notes/loop-settle-step.md`).
`make loop-full` ran the settling run with every block on transistors once, at tt on the cells of 1c8caaf: 20 of the
final 20 cycles held, lock at cycle 32, no lol flag and a static phase error of 107.1 ps, against the behavioural
settling run's 20, 32 and 114.6 ps on the same cells. It ran in six pieces of 446 to 510 CPU s, 2946 s of CPU in
ngspice and 58 minutes of wall time (`doc/notes/loop-full.md`).

The rows of the specification's lock for hardening beyond the pump (deposits at vtoi's outputs, the PFD's latches,
the filter's legs and the counters, the logic's upsets and the output stall at the cold slow crossing) and for the
0.5 GHz low-power mode are not built yet. Each stands in `signoff/pending` with its reason.

The hardened pump is benched beside a plain current-steering pump of equal current, both with the loop filter at
N = 20 and vc = 0.9 V (pump bench, schematic), and the currents of both are swept with vc forced in a bench of their
own (pump_dc). The hardened pump's fb comes 230 ps before ref, about its lock lead at tt. A 100 fC double-exponential deposit (10 ps rise, 100 ps fall) goes
into the switch node of the hardened pump's largest slice and into the plain pump's output.

| Pump bench figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Hardened up / down current, µA (pump_dc) | 50 to 95 / 55 to 90 | 68.4 / 72.1 | 52.7 / 61.6 | 87.6 / 84.2 |
| Charge reaching vc from the slice's switch node, fC (into / out of the node) | at most 80 | 45.1 / 43.2 | 37.8 / 39.1 | 51.4 / 46.1 |
| Plain pump: charge reaching vc from its output node, fC (into / out of) | printed | 99.4 / 99.4 | 99.2 / 99.2 | 99.5 / 99.6 |
| Charge reaching vcap from the hold divider's pmos node, fC (into / out of) | at most 80 | 53.8 / 53.0 | 46.7 / 48.9 | 59.8 / 55.7 |
| Charge reaching vcap from the hold divider's nmos node, fC (into / out of) | at most 80 | 54.4 / 49.0 | 47.1 / 45.4 | 60.5 / 51.5 |
| Charge reaching the filter from an off R2 leg's switch node, fC (stretch) | printed | 97.7 | 83.9 | 98.3 |
| Charge reaching the filter from an off C2 leg's bottom plate, fC (stretch) | printed | 92.9 | 93.9 | 91.5 |
| Plain pump's up against down current, % (pump_dc) | within ±5 | 0.045 | 0.646 | -0.207 |

The hardened pump lets about 38 to 51 fC of a 100 fC deposit through to the filter, because the junctions of the
small switch node clamp it, where the plain pump passes all of it. The hold
divider drives vcap through 16 kΩ legs, so nothing wide sits on vc. The R2 and C2 legs that are switched off at
N = 20 are not isolated in the same way, and a deposit there reaches the filter almost whole. That is listed in
`signoff/pending` under the row deposit_filter_legs.

The lock window's threshold is referred to the reference period, so it holds at the crossings of process,
temperature and supply as well as at the corners (3.07 to 3.26 ns over the corners and twelve crossings in the
lockwin runs). CI runs the crossed rows (`slip_*_crossed` and `slip_*_crossed_hot`) at ss with -40 °C and at ff with
125 °C, both at 1.71 V, the two crossings where the threshold left its limit while the bias current still set it.
The lock window's other crossings, and the other blocks at the crossings of the specification's ranges, run in
`make crossings` outside CI, which writes `doc/crossings.md`.

When the loop is far off frequency, a PFD pulse can start before the logic samples slip and still be high after the
clear. The lock window's latch is set-dominant and its ramp holds for about 2.5 ns after each pulse, so slip stays set
through such a clear, and a loop running 40 % off frequency sets slip in every sample. The lockwin bench feeds it up
and dn pulses that span the sample and the clear (row `slip_span`, no sample lost at any corner or crossing in the
lockwin runs). The model keeps slip the same way, with the ramp's hold fitted at each corner, and the logic bench
runs the loop 40 % slow and 40 % fast from lock, where lol must rise within four samples of the first slip
(`doc/notes/model-slip-clear.md`).

### The drawn ring

![The ring with its bank, drawn in Magic](doc/ring-layout.png)

The ring with its bank and drivers is drawn by `layout/ring.tcl` from the kit's device generators, 2568 µm² (90.5 ×
28.4 µm) inside its guard ring. The three stages stand side by side, each with its 19 bank devices (bits 4 to 7 made
of 16-unit devices) in rows below its core, so that each stage node is one short bar a row pair and one metal 2 strap.
The bit lines run in metal 1 through all three columns from the drivers on the left, and the three node tracks in
metal 3 are 0.88 µm apart and 44 µm long each. Magic extracts capacitance only; the netlist that every bench simulates
has each device's fingers merged into one instance (`scripts/merge_fingers.py`), which gave the same frequency as
Magic's netlist within 0.02 % in half the simulation time (ss, code 0, vc at 0.60 VDD). Magic's extraction puts 27.0,
28.1 and 30.1 fF of wire on out, outb and mid, of which about 2.7 fF lies between neighbouring nodes
(`doc/notes/ring-layout-coupling.md`).

`signoff run signoff/ring.toml` judges the drawn ring alone: DRC (the kit's KLayout deck and Magic's full rules), LVS
against `cells/ring.sp`, and its one row, the largest one-code step over all 256 codes at the mid-window bias on the
extracted ring (bench `ring`), 1.000, 1.152 and 1.085 % at tt, ss and ff against its limit of 2 %. In the clean-clone CI run
of 72216e1, on one core beside the chip's configuration, it ended in SIGNOFF PASS (DRC 14 s, the ring bench 802 s
over the three corners). Its planted fault, a bit line
that stops short of its driver's track, fails LVS.

The extracted ring keeps only about half of the schematic's speed at the top of its range, and nine tenths at the
bottom, where the bank dominates. Frequencies at the window edges, code 255 at 0.40 VDD to code 0 at 0.60 VDD, from
`scripts/tuning.py` with the loop's bias, buffer and prescaler load (`doc/ring-tuning.png`), run on the extracted
ring by `make plots` at commit 5d48a80 (the same drawn geometry as now) and with `--schematic` on the same
`cells/ring.sp`:

| Corner | Schematic (`cells/ring.sp`, no wire), GHz | Extracted, GHz | Extracted against schematic at the top |
|---|---|---|---|
| tt | 0.348 to 2.652 | 0.319 to 1.401 | 0.53 |
| ss | 0.291 to 2.048 | 0.260 to 1.114 | 0.54 |
| ff | 0.414 to 3.425 | 0.384 to 1.753 | 0.51 |

![Tuning curves of the extracted ring](doc/ring-tuning.png)

### The logic's flow

The control logic goes from its SystemVerilog through the kit's stock OpenROAD flow on sky130hd to a routed block
(`flow/run.py`, run by the sign-off as bench `flow` and by `make flow`). The die is 181.6 µm square at 30 %
utilisation, ref is the 20 ns clock and fb a 5 ns one, and the flow repairs the slow (ss, 100 °C, 1.60 V) and fast
(ff, -40 °C, 1.95 V) libraries together with a 5 % derate on cells and nets. `doc/flow.md` has the constraints.

| Flow figure (routed layout) | Limit | Value |
|---|---|---|
| Routing, antenna and unrouted-net violations | 0 | 0 |
| Worst setup / hold slack at the slow corner, ns | at least 0 | 0.309 / 0.594 |
| Worst setup / hold slack at the fast corner, ns | at least 0 | 2.885 / 0.146 |

The flow bench gave these figures in the clean-clone sign-off of 8d70859, in 1133 s of wall time and 502 s of CPU.

### Noise and jitter

The jitter row is an estimate from simulated sensitivities and device noise, not random jitter: ngspice has no
periodic noise analysis and its devices are silent in a transient. `model/noise_budget.py` runs in the noise bench
at tt, a bench of its own, so that a planted fault on a model row does not run it again. It takes the extracted ring's impulse sensitivity from 49 small charge kicks in one transient, `.noise` of the
ring's devices at 16 bias points of its cycle, of vtoi and the bias, and of the pump and filter, and shapes each source
with the loop's transfer function from the fitted model (`doc/noise.md`).

![Phase noise by source](doc/phase-noise.png)

### Deposits node by node

Beside the pump bench's table, `make strikes` puts 100 fC into every node class of the transistor loop at tt, with
the hardened and the plain pump where both apply, and writes `doc/strikes.md`. The binding deposit, at the pump's
switch node, gives 156.6 ps and 6 cycles there, as in the loop bench; the plain pump's output gives 382.1 ps and 9
cycles. Three classes miss the 1 ns and 20 cycles that the pump output is held to, and are listed in
`signoff/pending`: vtoi's outputs vbp and vbn (3136 and 3128 ps, 21 cycles), the counter's latch node (a count
error that leaves the output two periods away, with lock held), and the nodes whose charge lands on C1 (2 to 37 ps,
but their tail decays with R2·C1 over about 21 cycles). Eleven deposits of the second sign were not run. Those runs
used the cells of commit 8bef853 and the loop bench's earlier struck runs (one quiet cycle, the reference on time),
which `scripts/strikes.py` still follows.

### Planted faults

Each fault is a patch under `tests/faults/` that the sign-off applies to a copy of the project.

| Fault | Slip | Caught by |
|---|---|---|
| `prescaler_clock_at_rail` | the clock pfet of the prescaler's first TSPC stage moved to the supply side, so its inner nodes share charge into the stage | divide_ratio (divider bench) |
| `pump_slice_r1_weight` | the weight-8 pump slice drawn with the weight-16 slice's R1 | pump_ratio_tracking (pump_dc bench, 76.9 % at ss against 5 %); the model's bandwidth_high sees it too, since the model fits R1 for each slice |
| `logic_lock_count` | the lock detector counting three slips instead of four | logic_bench (logic bench) |
| `ring_bit_line_open` (`signoff/ring.toml`) | the bank's bit lines started at the first stage column, so the drivers' vias land on lone squares of metal 1 | LVS of the drawn ring |

### Run times

The clean-clone CI run of e604ec0 (`.ci/run` with an empty HOME, `/usr/bin/time`, 2026-12-23) took 2646 s of wall
time and 12847 s of CPU (12675 s user, 172 s system) on 8 cores: the chip's spec check 2387 s and its planted
faults 254 s, with the tests and the drawn ring's configuration on the eighth core beside them. The run of bfcc5be
took 2881 s and 19102 s, and the one of 6f18935 2958 s and 19038 s. The chip's configuration has 7 cores, the tests
overlap it, the loop bench characterises from its start, command benches take cores that no simulator holds, and
the pump-slice fault is caught by a DC sweep in place of three model benches. That is under the 60 minutes CI may
take and the 6 CPU hours, but not the 30 minutes aimed for, which stays in `signoff/pending`. Every deck bench
prints its own CPU (`cpu_s`, from `ps`), and the command benches print the CPU of each of their simulations. The
bench times below are CPU as printed in that run (the model's Kv check and its SV runs are not in its figure).

| Bench | CPU, tt / ss / ff |
|---|---|
| vco | 218 / 204 / 229 s |
| pfd | 93 / 97 / 101 s |
| pump | 73 / 78 / 75 s |
| pump_dc | 1 / 1 / 3 s |
| divider | 144 / 132 / 164 s |
| clkbuf, bias | 2 to 3 s each |
| cmp | 141 / 130 / 152 s |
| lockwin | 70 / 68 / 71 s |
| bank (tt, 8 samples) | 668 s |
| model | characterisation 771 / 583 / 645 s |
| noise (tt) | characterisation 439 s |
| loop | characterisation 445 / 416 / 508 s; settling run 289 / 239 / 282 s; twin 334 / 284 / 347 s; 100 fC run 299 / 251 / 309 s; 200 fC run 285 s at tt |

No ngspice run came near 15 CPU minutes; the longest was the twin at ff, 347 s. The planted faults run after the spec check, each on 2 of the chip's 7
cores, and the prescaler fault's three divider benches set their length. Each bench's time-out in
`signoff/gorset.toml` was set at least twice its wall time in the run of 72216e1, and every bench ended inside it
here.

## Getting started

The project needs ngspice (with its XSPICE code models and the Icarus co-simulation shim), Icarus Verilog, Yosys,
Magic, OpenROAD-flow-scripts (under /opt/orfs/flow), the SKY130 PDK under `$PDK_ROOT` and the sign-off tool `signoff`,
which are installed on the design machines.
Python packages are installed by the make targets. From a fresh clone:

    make signoff     # the main job: draws the ring, then every bench at every corner, judged against the specification
    make test        # the tests of the project's own measurement code, the model driver and the cells

`signoff` is the project's sign-off. The last line of its run is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which is the one list of open rows and of the
parts not yet built. `.ci/run` draws the ring, then runs `signoff run` on the chip's configuration with 7 cores
and, on the eighth, the tests and then every other configuration in `signoff/` (the drawn ring's), and prints that
list. It keeps the machine's load at its 8 cores: a command bench (model, noise, loop) runs each simulation beyond
its first only on a shared slot, a lock file in the folder that `GORSET_SLOTS` names, which the tests and the ring
hold until they end, or on a core that no simulator holds while fewer than `GORSET_CORES` (7) simulator processes
run on the machine (`model/spice.py`). `make signoff` runs the configurations one after the other.

While designing, one bench runs at one corner with `make bench BENCH=vco CORNER=ss`. `make logic` runs the logic
bench and the reset test alone, and `make crossings` runs every block bench at the crossings of the
specification's ranges and writes `doc/crossings.md` (about an hour on 3 cores, outside CI). `make layout` draws the
ring into `build/layout/ring.gds` and writes its extracted netlist with each device's fingers merged into one
instance (`build/layout/ring.spice`, which both configurations simulate), and `make plots` redraws the tuning curves
and the layout picture in `doc/` (about 20 minutes on 3 cores, outside CI), with the lock transient and the phase
noise by source, which it reads from the tt folders of a sign-off run (`make signoff` first). `make flow` runs the
logic's flow into `build/flow` (about 10 minutes on one core), and `make strikes` the node table of deposits (about
three hours on 3 cores; a rerun keeps the runs that finished). `make loop-full` runs the settling run with every
block on transistors, in six pieces each started from the previous one's final state (about an hour on 2 cores,
outside CI). What an integrator needs is in `doc/datasheet.md`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and the analog top `gorset_analog.sp` |
| layout/ | the Magic script that draws the ring with its bank (`ring.tcl`), and the configuration that extracts it alone (`extract.toml`) |
| benches/ | ngspice testbenches of the blocks, the ring-alone bench of `signoff/ring.toml`, the logic bench and reset test (`benches/logic/`), and the wrapper that presets the logic for the loop run (`loop_ctrl.sv`) |
| rtl/ | the SystemVerilog logic, top `gorset_ctrl` |
| flow/ | the logic's OpenROAD flow: its configuration, constraints, the script after the clock tree and the script that runs it and reads its reports |
| model/ | the real-number SystemVerilog model, the command bench (`characterise.py`) with the model's characterisation (`fit.py`), the noise budget, the loop bench and their measurements |
| scripts/ | the crossings sweep, the node table of deposits, the merge of the extracted ring's fingers, and the generators of the tuning curves, the lock transient, the phase noise and the layout picture |
| signoff/ | the sign-off configurations (`gorset.toml` for every row, `ring.toml` for the drawn ring alone), the locked limits and the pending list |
| doc/ | the datasheet, the design review, the crossings, the flow, the noise budget, the node table of deposits, the pictures and design notes (`doc/notes/`) |
| tests/ | tests of the measurement code, the model driver, the logic bench's reader, the benches, the netlist merge and the cells, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
