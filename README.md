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
 ref_clk ──► pfd ──up/dn──► vcp (R1 slices) ──vc──► lpf (R2 slices, C1, C2)
              ▲                                  │
              │ fb                               ├──► vtoi ──► ring + bank ──► clkbuf ──► clk_out (100 fF)
              │                                  │                    │
        counters (P, S) ◄── presc ÷2/3 ◄─────────┼────────────────────┘ tap
              ▲                                  ├──► cmp × 2 against the vwin taps ──► logic
              │                                  └──► lockwin (slip) ──► logic
        logic at ref_clk: registers, band search, sequencer, lock detector, drift tracking
```

## Results

Every figure below comes from the schematic, simulated by the project's benches with junction areas and estimated
wire loads, at the sign-off corners tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C,
low R and C). Each was printed by `signoff sim signoff/gorset.toml BENCH --corner C` for the bench named in the
first column, and the sign-off run (`make signoff`) gave the same figures. Nothing is drawn yet, so no figure comes
from an extracted layout. The loop figures come from the
whole loop on transistors at N = 20 (the loop bench), preset near lock with the reference 2 ns ahead, and struck
with 100 fC and then 200 fC at the switch node of the largest pump slice. The deposit figures are the difference
between that run and an unstruck twin that runs beside it, so the tail of the 2 ns start does not count as
displacement.

| Row (bench) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Highest frequency in the window, GHz (vco) | at least 1.0 | 1.877 | 1.458 | 2.415 |
| Lowest frequency in the window, GHz (vco) | at most 0.5 | 0.328 | 0.274 | 0.392 |
| Least overlap of adjacent codes, % (vco) | at least 10 | 18.3 | 19.7 | 17.5 |
| Largest one-code step, % (vco) | at most 2 | 1.46 | 1.30 | 1.64 |
| Largest one-code step with mismatch, 8 samples, % (bank) | at most 2 | 1.45 | | |
| Cycles held in lock of the final 20 (loop) | at least 20 | 20 | 20 | 20 |
| Phase displacement from 100 fC, ps (loop) | under 1000 | 163 | 160 | 163 |
| Recovery from 100 fC to 5 % of peak, cycles (loop) | at most 20 | 7 | 8 | 8 |
| Recovery from 200 fC, cycles (loop, stretch) | at most 20 | 6 | 8 | 7 |
| Power at 1.0 GHz, mW (loop) | at most 9 at tt | 3.32 | 2.69 | 4.14 |
| Static phase error, ps, untrimmed (loop) | none | -29 | -9 | -38 |
| Reference spur, bandwidth, phase margin, ratio step, temperature ramp | see `signoff/pending` | model not built | | |
| Integrated jitter at 1.0 GHz | at most 15 ps rms | noise budget not built | | |

The hardened pump is benched beside a plain current-steering pump of equal current, both with the loop filter at
N = 20 and vc = 0.9 V (pump bench). A 100 fC double-exponential deposit (10 ps rise, 100 ps fall) goes into the
switch node of the hardened pump's largest slice and into the plain pump's output.

| Pump bench figure | hardened tt | plain tt | hardened ss | plain ss | hardened ff | plain ff |
|---|---|---|---|---|---|---|
| Up / down current, µA | 68.4 / 70.1 | 69.1 / 69.1 | 52.7 / 59.1 | 69.3 / 68.9 | 87.6 / 82.3 | 69.1 / 69.2 |
| Charge of the deposit reaching vc, fC (into / out of the node) | 43.0 / 41.2 | 99.3 / 99.2 | 35.8 / 36.6 | 99.1 / 99.1 | 49.3 / 44.9 | 99.4 / 99.3 |
| Peak vc disturbance, mV | 30.7 / 29.9 | 71.6 / 71.9 | 23.0 / 23.8 | 64.3 / 64.6 | 39.5 / 36.6 | 80.5 / 80.7 |
| vc ripple at 50 MHz in lock, mV | 0.48 | 0.81 | 0.57 | 0.81 | 1.31 | 0.68 |

The hardened pump lets 36 to 49 fC of a 100 fC deposit through to the filter, against 99 fC for the plain pump,
because the junctions of the small switch node clamp it. Its current follows (vdd - vc)/R1 and vc/R1, so up and
down differ by up to 12 % where 0.9 V is not mid-supply. The loop absorbs that as a static phase error.

The block rows of the design (bias, window, comparators, lock window, PFD, pumps, divider and buffer) are in
`signoff/gorset.toml`. The loop was first closed with a behavioural oscillator and divider around the transistor
PFD, pump and filter (loop_behavioural bench: vc settles at 0.900 V with 1.4 mV of ripple at tt), and then on
transistors throughout.

## Getting started

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT` and the sign-off tool `signoff`, which are installed on
the design machines. Python packages are installed by the make targets. From a fresh clone:

    make signoff     # the main job: every bench at every corner, judged against the specification
    make test        # the tests of the project's own measurement code

`signoff` is the project's sign-off. The last line of its run is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which is the one list of open rows and of the
parts not yet built. `.ci/run` runs both commands and prints that list.

While designing, one bench runs at one corner with `make bench BENCH=vco CORNER=ss`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and the analog top `gorset_analog.sp` |
| benches/ | ngspice testbenches of the blocks |
| model/ | the loop bench (`characterise.py`) and its measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the datasheet and design notes (`doc/notes/`) |
| tests/ | tests of the measurement code, with their inputs in `tests/cases/` |
