# Gorset

Gorset is a radiation-tolerant integer-N charge-pump PLL for SKY130. It multiplies a 50 MHz reference by
N = 2P + S (10 to 20) to give 0.5 to 1.0 GHz in 50 MHz steps, as the per-tile clock of a many-core processor whose
voltage and frequency scaling changes the ratio. The pump and loop filter are the single-event-hardened,
voltage-based pair described in the dissertation on single-event transients in phase-locked loops (Chapter II, "The
Charge Pump and Loop Filter", and Chapter V): transmission gates switch a small node to a rail, and a series
resistor R1 keeps that struck node away from the control voltage. There is no current source in the pump, so a
strike cannot disturb a bias node, and the charge that a strike can push into the filter is limited by the junctions
that clamp the small node. Supply is 1.8 V ± 5 % and temperature -40 to 125 °C.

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

Every figure below was printed by one sign-off run, `.ci/run` on a clean clone of this project (commit f462472, 2026-12-20),
at the sign-off corners tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C).
Circuit figures come from the schematic, simulated with junction areas and estimated wire loads. Nothing is drawn
yet, so no figure comes from an extracted layout. Model figures come from the real-number model (model/), whose
parameters the model bench fits at each corner from block simulations of the schematic. The run's verdict was
SIGNOFF OPEN: every row it failed is listed in `signoff/pending` (jitter and the logic's flow, not built yet).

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
| Highest frequency in the window, GHz (vco, schematic) | at least 1.0 | 1.875 | 1.454 | 2.414 |
| Lowest frequency in the window, GHz (vco, schematic) | at most 0.5 | 0.328 | 0.273 | 0.392 |
| Least overlap of adjacent codes, % (vco, schematic) | at least 10 | 18.2 | 19.7 | 17.4 |
| Largest one-code step, % (vco, schematic) | at most 2 | 1.462 | 1.301 | 1.645 |
| Largest one-code step with mismatch, 8 samples, % (bank, schematic) | at most 2 | 1.447 |  |  |
| Reference spur, dBc (model, from the pump's ripple and the oscillator's gain) | at most -32 | -50.7 | -51.7 | -44.4 |
| Least sampled crossover, MHz (model) | at least 1.5 | 1.962 | 1.985 | 1.892 |
| Greatest sampled closed-loop bandwidth, MHz (model) | at most 5 | 4.202 | 4.535 | 3.854 |
| Least phase margin, degrees (model) | at least 55 | 68.4 | 67.2 | 67.1 |
| Settling after a one-step ratio change, µs (model) | at most 2 | 1.131 | 1.309 | 0.929 |
| Loss-of-lock flags through the temperature ramp (model with the logic) | 0 | 0 | 0 | 0 |
| Integrated jitter at 1.0 GHz, ps rms | at most 15 | noise budget not built | | |
| Cycles held in lock of the final 20, fewer of the settling and 100 fC runs (loop, transistors) | at least 20 | 20 | 20 | 20 |
| Phase displacement from 100 fC, ps (loop, transistors) | under 1000 | 157.8 | 152.1 | 163.2 |
| Recovery from 100 fC to 5 % of peak, cycles (loop, transistors) | at most 20 | 6 | 8 | 7 |
| Recovery from 200 fC, cycles (loop, transistors, stretch; peak 190.5, 184.3, 199.5 ps) | at most 20 | 6 | 8 | 8 |
| Power at 1.0 GHz, mW (loop, transistors) | at most 9 at tt | 3.41 | 2.80 | 4.22 |
| Model against transistors on the 2 ns phase step, % of the step (loop) | at most 20 | 7.6 | 15.6 | 5.7 |
| Loss-of-lock flags in the four loop runs (loop, logic through d_cosim) | 0 | 0 | 0 | 0 |
| Static phase error, ps, untrimmed (loop, transistors, settling run) | none | -48.8 | -24.1 | -48.2 |
| Failed checks of the logic bench (logic, Icarus around the model) | 0 | 0 |  |  |
| Outputs unknown after reset (logic, Icarus) | 0 | 0 |  |  |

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

### Run times

Wall time of each bench at each corner in the same clean-clone run, with every bench of the three corners sharing
8 cores (load up to 23), read from the times of its run folder; signoff does not record a deck's CPU time. The whole
`.ci/run` took 5466 s of wall time and 36887 s of CPU. A second clean-clone run, of commit dbae024 (the same
benches with longer time-outs), printed the same figures in 4953 s of wall time and 34210 s of CPU.

| Bench | Wall, tt / ss / ff | CPU (one bench at a time) |
|---|---|---|
| vco | 985 / 891 / 1198 s | 782 s and 767 s at tt and ss |
| bank, 8 samples at tt | 129 to 214 s each | 1082 s for the 8 |
| pfd | 371 / 489 / 912 s | not recorded |
| pump | 1245 / 1088 / 1355 s | 429 / 408 / 484 s |
| divider | 392 / 368 / 389 s | not recorded |
| clkbuf | 7 / 8 / 8 s | not recorded |
| bias | 18 s at each corner | about 5 s |
| cmp | 1514 / 1424 / 1352 s | 355 / 381 / 413 s |
| lockwin | 339 / 340 / 352 s, and 169 to 329 s at each of the twelve crossings | 339 s for the three corners |
| model | 315 / 289 / 322 s | 417 / 483 / 458 s |
| logic (once) | 217 s | 194 s |
| loop | 4494 / 4330 / 4707 s | printed by the bench: characterisation 507 / 364 / 438 s; settling run 2372 / 2247 / 2630 s; 100 fC run 1940 / 1833 / 2146 s; 200 fC run 1178 / 1079 / 1320 s; twin 1188 / 1082 / 1327 s |

The CPU times in the third column, but for the loop, come from earlier `signoff sim` runs of one bench at a time on
the shared machine while the blocks were designed, and some predate the last changes to the cells. A loop run takes
about 54 time points a ns (ngspice's lowered trtol for XSPICE decks is set back to 7, see doc/notes/loop-runtime.md), but a point
costs about twice as much when the sign-off fills the machine, so the loop runs stay over the 20 CPU minutes the design
review set and CI over its 40 minutes; both are listed in `signoff/pending`. Each bench's time-out in
`signoff/gorset.toml` is at least twice the wall time above.

## Getting started

The project needs ngspice (with its XSPICE code models and the Icarus co-simulation shim), Icarus Verilog, Yosys,
the SKY130 PDK under `$PDK_ROOT` and the sign-off tool `signoff`, which are installed on the design machines.
Python packages are installed by the make targets. From a fresh clone:

    make signoff     # the main job: every bench at every corner, judged against the specification
    make test        # the tests of the project's own measurement code, the model driver and the cells

`signoff` is the project's sign-off. The last line of its run is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which is the one list of open rows and of the
parts not yet built. `.ci/run` runs both commands and prints that list.

While designing, one bench runs at one corner with `make bench BENCH=vco CORNER=ss`. `make logic` runs the logic
bench and the reset test alone, and `make crossings` runs every block bench at the crossings of the
specification's ranges and writes `doc/crossings.md` (about an hour on 3 cores, outside CI).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and the analog top `gorset_analog.sp` |
| benches/ | ngspice testbenches of the blocks, the logic bench and reset test (`benches/logic/`), and the wrapper that presets the logic for the loop run (`loop_ctrl.sv`) |
| rtl/ | the SystemVerilog logic, top `gorset_ctrl` |
| model/ | the real-number SystemVerilog model, the command bench (`characterise.py`) with the model's characterisation (`fit.py`), the loop bench and their measurements |
| scripts/ | the crossings sweep |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the crossings, and design notes (`doc/notes/`) |
| tests/ | tests of the measurement code, the model driver, the logic bench's reader and the cells, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
