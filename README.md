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

Every figure below was printed by one sign-off run, `.ci/run` on a clean clone of this project (commit 4cf4558, 2026-12-20),
at the sign-off corners tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C).
Circuit figures come from the schematic, simulated with junction areas and estimated wire loads. Nothing is drawn
yet, so no figure comes from an extracted layout. Model figures come from the real-number model (model/), whose
parameters the model bench fits at each corner from block simulations of the schematic.

The loop figures come from the whole loop on transistors at N = 20 (the loop bench). Each corner runs four
transients side by side. The settling run has the logic running inside it through ngspice's d_cosim. It starts
with the reference 2 ns ahead and the lock detector cleared, and runs until the logic's lock output has risen and
the phase has settled. Two struck runs start in lock and take 100 fC or 200 fC at the switch node of the largest
pump slice, and an unstruck twin gives the reference for their displacement. These three hold the controls at the
logic's preset levels, because any XSPICE instance makes ngspice cut its step at every ring edge and the sign-off
did not fit CI's time with the logic in all four. Lock is judged over the final 20 cycles of the settling run and
of the 100 fC run, at least 20 cycles after the deposit. The 200 fC run (a stretch row) and the twin stop once the
recovery has been judged.

The loop rows below are left open: the sign-off run named here had the logic in all four runs, and it had not
finished its loop bench when this table was written. The sign-off run of the first loop, before the logic (controls held, one struck run
with both deposits, the same schematic cells but for the window, bias and lock window), gave 20 held cycles,
160 to 163 ps and 7 to 8 cycles for 100 fC, and 2.69 to 4.14 mW at the three corners. At tt the loop with the
logic in all four runs (settling run 37 cycles) gave 160 ps and 6 cycles for 100 fC, 195 ps and 6 cycles for
200 fC, 3.42 mW, 7.7 % between model and transistors, no lol flag, and 17 held cycles in the settling run, whose
phase was still on the step's tail; the settling run was lengthened to 46 cycles for that.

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
| Cycles held in lock of the final 20 (loop, transistors) | at least 20 | open | | |
| Phase displacement from 100 fC, ps (loop, transistors) | under 1000 | open | | |
| Recovery from 100 fC to 5 % of peak, cycles (loop, transistors) | at most 20 | open | | |
| Recovery from 200 fC, cycles (loop, transistors, stretch) | at most 20 | open | | |
| Power at 1.0 GHz, mW (loop, transistors) | at most 9 at tt | open | | |
| Model against transistors on the 2 ns phase step, % of the step (loop) | at most 20 | open | | |
| Loss-of-lock flags in the loop runs (loop, logic through d_cosim) | 0 | open | | |
| Static phase error, ps, untrimmed (loop, transistors) | none | open | | |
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

CPU and wall time of each bench in the same run, with every bench of the three corners sharing 8 cores:

| Bench | Run | CPU | Wall |
|---|---|---|---|
| vco | `signoff sim` at tt and ss, one bench at a time on the shared machine | 782 s, 767 s | 927 s, 926 s |
| bank, 8 samples | `signoff sim --samples 8` at tt | 1082 s | 1219 s |
| pump | `signoff sim` at tt, ss, ff | 429 s, 408 s, 484 s | 432 s, 410 s, 603 s |
| cmp | `signoff sim` at tt, ss, ff | 355 s, 381 s, 413 s | 390 s, 392 s, 425 s |
| lockwin | `signoff sim` at tt alone; the three corners; the twelve crossings | 82 s; 339 s in all; 1513 s in all | 82 s; 259 s; 988 s |
| bias | `signoff sim` at each corner | about 5 s | about 6 s |
| model | `signoff sim` at tt, ss, ff (fit and model runs) | 417 s, 483 s, 458 s | 289 s, 389 s, 317 s |
| logic | `benches/logic/run.py` on a clean clone | 194 s | 278 s |
| loop, each of its four runs | the first loop bench with the logic in all four runs, at tt | 28.5 to 32.5 min | 33.7 to 37.7 min |

The loop runs are over the 20 CPU minutes that the design review set (listed in `signoff/pending`). With the logic
in all four runs, the clean-clone sign-off named above had run for 78 minutes on 8 cores with its loop runs still
at less than half their length, so the struck runs now hold the controls at the logic's preset levels.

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
