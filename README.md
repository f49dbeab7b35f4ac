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

The circuit and model figures below were printed by one sign-off run, `.ci/run` on a clean clone of commit adfde2f
(2026-12-21), at the sign-off corners tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C,
low R and C). The circuits are the same now. The model has since fitted R1 for each pump slice, which moved its
figures by under 0.2 % at every corner (model bench, `signoff sim`, one corner at a time). The ring with its bank is
drawn and extracted (capacitance only), and the vco, bank, model and loop benches simulate that extracted ring, marked
"extracted ring" below, with every other block on its schematic. The other circuit figures come from the schematic,
simulated with junction areas and estimated wire loads. Model figures come from the real-number model (model/), whose
parameters the model bench fits at each corner from block simulations, the extracted ring among them. The jitter
figure is an estimate from simulated sensitivities and device noise, from the model bench at tt (`signoff sim`,
2026-12-21, the same circuits), not random jitter from a transient. The flow figures come from the routed layout of
the logic in the clean-clone run of 8d70859. The last whole sign-off, of commit 8d70859 with a wider pull-down bias
in vtoi, failed at ss, where the loop's unstruck twin stopped with a time step too small; that change is reverted and
the whole sign-off was not run again (see `doc/notes/ring-stall-cold.md`).

The loop figures come from the whole loop on transistors at N = 20 (the loop bench), with the logic running inside
it through ngspice's d_cosim. Each corner runs four transients side by side from the same preset. The settling run
starts with the reference 2 ns ahead and the lock detector cleared, and runs 56 cycles: the logic's lock output rose
at cycle 31 at every corner. Two struck runs start in lock, with the logic's lock output high, and take 100 fC or
200 fC at the switch node of the largest pump slice one cycle in, and an unstruck twin gives the reference for their
displacement. Lock is judged over the final 20 cycles of the settling run and of the 100 fC run, at least 20 cycles
after the deposit; a cycle is held when its phase error lies within 25 ps of the window's mean and it counts 20
output edges. The 200 fC run (a stretch row) and the twin stop once the recovery has been judged.

| Row (bench, source) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Highest frequency in the window, GHz (vco, extracted ring) | at least 1.0 | 1.401 | 1.112 | 1.752 |
| Lowest frequency in the window, GHz (vco, extracted ring) | at most 0.5 | 0.319 | 0.260 | 0.383 |
| Least overlap of adjacent codes, % (vco, extracted ring) | at least 10 | 19.3 | 20.4 | 18.9 |
| Largest one-code step, % (vco, extracted ring) | at most 2 | 1.021 | 0.994 | 1.105 |
| Largest one-code step with mismatch, 8 samples, % (bank, extracted ring) | at most 2 | 1.039 |  |  |
| Reference spur, dBc (model, from the pump's ripple and the extracted ring's gain) | at most -32 | -50.9 | -52.0 | -44.4 |
| Least sampled crossover, MHz (model) | at least 1.5 | 1.930 | 1.904 | 1.891 |
| Greatest sampled closed-loop bandwidth, MHz (model) | at most 5 | 4.173 | 4.478 | 3.933 |
| Least phase margin, degrees (model) | at least 55 | 68.5 | 67.3 | 67.1 |
| Settling after a one-step ratio change, µs (model) | at most 2 | 1.131 | 1.309 | 0.911 |
| Loss-of-lock flags through the temperature ramp (model with the logic) | 0 | 0 | 0 | 0 |
| Integrated jitter at 1.0 GHz, 10 kHz to 25 MHz, ps rms (model, noise budget at tt, an estimate from simulated sensitivities and device noise) | at most 15 (stretch 12) | 8.83 | | |
| Cycles held in lock of the final 20, fewer of the settling and 100 fC runs (loop, extracted ring) | at least 20 | 20 | 20 | 20 |
| Phase displacement from 100 fC, ps (loop, extracted ring) | under 1000 | 156.6 | 149.1 | 161.5 |
| Recovery from 100 fC to 5 % of peak, cycles (loop, extracted ring) | at most 20 | 6 | 8 | 7 |
| Recovery from 200 fC, cycles (loop, extracted ring, stretch; peak 190.1, 180.5, 199.8 ps) | at most 20 | 6 | 8 | 7 |
| Power at 1.0 GHz, mW (loop, extracted ring) | at most 9 at tt | 3.52 | 2.84 | 4.41 |
| Model against transistors on the 2 ns phase step, % of the step (loop, extracted ring) | at most 20 | 6.5 | 10.3 | 5.3 |
| Loss-of-lock flags in the four loop runs (loop, logic through d_cosim) | 0 | 0 | 0 | 0 |
| Static phase error, ps, untrimmed (loop, extracted ring, settling run) | none | -48.5 | -25.5 | -49.1 |
| Failed checks of the logic bench (logic, Icarus around the model) | 0 | 0 |  |  |
| Outputs unknown after reset (logic, Icarus) | 0 | 0 |  |  |
| Routing, antenna and unrouted-net violations (flow, routed layout, run of 8d70859) | 0 | 0 | | |
| Worst setup / hold slack at the slow corner (ss, 100 °C, 1.60 V), ns (flow, 5 % derate) | at least 0 | 0.309 / 0.594 | | |
| Worst setup / hold slack at the fast corner (ff, -40 °C, 1.95 V), ns (flow, 5 % derate) | at least 0 | 2.885 / 0.146 | | |

The hardened pump is benched beside a plain current-steering pump of equal current, both with the loop filter at
N = 20 and vc = 0.9 V (pump bench, schematic). A 100 fC double-exponential deposit (10 ps rise, 100 ps fall) goes
into the switch node of the hardened pump's largest slice and into the plain pump's output.

| Pump bench figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Hardened up / down current, µA | 50 to 95 / 55 to 90 | 68.4 / 70.1 | 52.7 / 59.1 | 87.6 / 82.3 |
| Charge reaching vc from the slice's switch node, fC (into / out of the node) | at most 80 | 43.0 / 41.2 | 35.8 / 36.5 | 49.3 / 44.9 |
| Plain pump: charge reaching vc from its output node, fC (into / out of) | printed | 99.2 / 99.2 | 99.1 / 99.1 | 99.4 / 99.3 |
| Charge reaching vcap from the hold divider's pmos node, fC (into / out of) | at most 80 | 53.9 / 53.1 | 46.7 / 48.9 | 59.7 / 55.7 |
| Charge reaching vcap from the hold divider's nmos node, fC (into / out of) | at most 80 | 54.4 / 49.1 | 47.0 / 45.4 | 60.4 / 51.5 |
| Charge reaching the filter from an off R2 leg's switch node, fC (stretch) | printed | 92.5 | 62.7 | 98.8 |
| Charge reaching the filter from an off C2 leg's bottom plate, fC (stretch) | printed | 93.5 | 93.4 | 94.0 |
| Plain pump's up against down current, % | within ±5 | 0.045 | 0.646 | -0.207 |

The hardened pump lets about 36 to 49 fC of a 100 fC deposit through to the filter, because the junctions of the
small switch node clamp it, where the plain pump passes all of it. The hold
divider now drives vcap through 16 kΩ legs, so nothing wide sits on vc. The R2 and C2 legs that are switched off
at N = 20 are not isolated in the same way, and a deposit there reaches the filter almost whole. That is listed in
`signoff/pending`.

The lock window's threshold is referred to the reference period, so it holds at the crossings of process,
temperature and supply as well as at the corners (rows `slip_threshold_*_crossed`, from 3.07 to 3.26 ns over the
corners and twelve crossings in the lockwin runs). The other blocks at the crossings of the specification's ranges
are in `doc/crossings.md`, made by `make crossings` outside CI.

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
extracted ring (bench `ring`), 1.000, 1.152 and 1.085 % at tt, ss and ff against its limit of 2 %. On a clean clone of
commit c2b3971 its run ended in SIGNOFF PASS, in 321 s of wall time and 888 s of CPU. Its planted fault, a bit line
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
| `pump_slice_r1_weight` | the weight-8 pump slice drawn with the weight-16 slice's R1 | bandwidth_high (model bench), since the model now fits R1 for each slice |
| `logic_lock_count` | the lock detector counting three slips instead of four | logic_bench (logic bench) |
| `ring_bit_line_open` (`signoff/ring.toml`) | the bank's bit lines started at the first stage column, so the drivers' vias land on lone squares of metal 1 | LVS of the drawn ring |

### Run times

In the clean-clone sign-off of 8d70859 (which failed at ss, above) the benches took these walls at tt / ss / ff:
vco 1823 / 1798 / 2005 s, pump 1156 / 1006 / 1363 s, cmp 1644 / 1544 / 1458 s, pfd 796 / 804 / 794 s, divider 467 /
437 / 438 s, model 1062 / 701 / 748 s (the noise budget at tt, 255 s of CPU), lockwin 287 to 363 s and 204 to 283 s
at the crossings, bank 265 to 403 s a sample, logic 371 s, flow 1133 s, and the loop at tt 5378 s (settling run 2709,
100 fC run 2171, 200 fC run 1250, twin 1247 and characterisation 808 CPU s). The figures of the table below come
from the earlier run of adfde2f.

Wall time of each bench at each corner in the same clean-clone run, with every bench of the three corners sharing
8 cores (load up to 22), read from the times of its run folder; signoff does not record a deck's CPU time. The whole
`.ci/run` took 6347 s of wall time and 39491 s of CPU (`/usr/bin/time`), of which `signoff/gorset.toml` took about
5800 s.

| Bench | Wall, tt / ss / ff | CPU |
|---|---|---|
| vco | 1093 / 1060 / 1244 s | not recorded |
| bank, 8 samples at tt | 197 to 271 s each | not recorded |
| pfd | 489 / 564 / 744 s | not recorded |
| pump | 1096 / 1009 / 1287 s | not recorded |
| divider | 515 / 452 / 516 s | not recorded |
| clkbuf | 12 / 12 / 11 s | not recorded |
| bias | 11 / 12 / 10 s | not recorded |
| cmp | 1390 / 1382 / 1351 s | not recorded |
| lockwin | 354 / 318 / 368 s, and 224 to 324 s at each of the twelve crossings | not recorded |
| model | 441 / 339 / 325 s | characterisation printed by the bench: 611 / 447 / 421 s |
| logic (once) | 157 s | not recorded |
| loop | 4808 / 4480 / 5097 s | printed by the bench: characterisation 613 / 409 / 513 s; settling run 2682 / 2434 / 2954 s; 100 fC run 2073 / 1860 / 2332 s; 200 fC run 1099 / 993 / 1282 s; twin 1109 / 989 / 1266 s |
| ring (`signoff/ring.toml`), every code at mid-window | 284 / 269 / 309 s (clean clone of c2b3971) | not recorded |

A loop run takes about 54 time points a ns (ngspice's lowered trtol for XSPICE decks is set back to 7, see
doc/notes/loop-runtime.md), but a point costs about twice as much when the sign-off fills the machine, so the loop
runs stay over the 20 CPU minutes the design review set and CI over its 40 minutes; both are listed in
`signoff/pending`. The extracted ring is simulated with each device's fingers merged into one instance, which halved
its own cost (see "The drawn ring"). Each bench's time-out in `signoff/gorset.toml` is at least twice the wall time
above.

## Getting started

The project needs ngspice (with its XSPICE code models and the Icarus co-simulation shim), Icarus Verilog, Yosys,
Magic, OpenROAD-flow-scripts (under /opt/orfs/flow), the SKY130 PDK under `$PDK_ROOT` and the sign-off tool `signoff`,
which are installed on the design machines.
Python packages are installed by the make targets. From a fresh clone:

    make signoff     # the main job: draws the ring, then every bench at every corner, judged against the specification
    make test        # the tests of the project's own measurement code, the model driver and the cells

`signoff` is the project's sign-off. The last line of its run is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which is the one list of open rows and of the
parts not yet built. `.ci/run` draws the ring, runs the tests and then `signoff run` on both configurations in
`signoff/` side by side, and prints that list. It keeps the machine's load at its 8 cores: signoff hands out 6 cores
to the chip's configuration and one to the drawn ring's, and a command bench (model, noise, loop) runs each
simulation beyond its first only on a shared slot, a lock file in the folder that `GORSET_SLOTS` names
(`model/spice.py`). `make signoff` does the same with the configurations one after the other.

While designing, one bench runs at one corner with `make bench BENCH=vco CORNER=ss`. `make logic` runs the logic
bench and the reset test alone, and `make crossings` runs every block bench at the crossings of the
specification's ranges and writes `doc/crossings.md` (about an hour on 3 cores, outside CI). `make layout` draws the
ring into `build/layout/ring.gds` and writes its extracted netlist with each device's fingers merged into one
instance (`build/layout/ring.spice`, which both configurations simulate), and `make plots` redraws the tuning curves
and the layout picture in `doc/` (about 20 minutes on 3 cores, outside CI), with the lock transient and the phase
noise by source, which it reads from the tt folders of a sign-off run (`make signoff` first). `make flow` runs the
logic's flow into `build/flow` (about 10 minutes on one core), and `make strikes` the node table of deposits (about
three hours on 3 cores; a rerun keeps the runs that finished). What an integrator needs is in `doc/datasheet.md`.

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
