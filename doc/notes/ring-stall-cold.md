# Ring: output buffer stopped at ss, -40 C and 1.71 V

At ss, -40 C and 1.71 V with high R and C, a crossing of the specification's ranges, the oscillator deck of the loop
(bias, vtoi, the extracted ring, clkbuf with the prescaler on its tap, vc held) gave no clk_out or tap edges at code
0 for vc of 0.62 VDD and above, while 0.60 VDD gave 1.27 GHz. The ring itself did not stop. Counted on ring_out, it
ran at 1.33 to 1.35 GHz at 0.70 VDD and at the rail, swinging from 0.31 to 1.69 V. What stopped was clkbuf's input
inverter: its output n1 reached only 1.13 to 1.16 V (1.20 V at 0.60 VDD), and the stages after it never crossed
VDD/2. The schematic ring fails the same way at this crossing: it bottoms at 0.19 V but runs at 2.25 to 2.35 GHz on
ring_out, and clk_out has no edges at 0.60 or 0.70 VDD.

## Cause

At this crossing the pfet threshold is near 1 V, so vtoi already holds vbp at its floor of 0.31 V at the window top,
and the ring's pull-ups run with 1.4 V on their gates. The drawn ring's pull-down path then cannot pull a stage node
much below 0.3 V. Its 3 um fingers are binned differently from the schematic's single 24 um devices: at the same
bias the pfet fingers give 8 % more current and the pull-down path on lvt fingers 13 % less. The table gives one
stage at the bias of the oscillator deck, from a DC sweep of the stage's output with the switch gate at VDD.

| Point (vbp, vbn) | Devices | Pull-up at VDD/2, uA | Pull-down path at VDD/2, uA | Ratio | Ratio at 0.3 V |
|---|---|---|---|---|---|
| 0.60 VDD (0.314 V, 0.838 V), runs | drawn fingers | 361 | 637 | 1.77 | 1.42 |
| 0.60 VDD | schematic | 333 | 737 | 2.22 | 1.72 |
| 0.70 VDD (0.307 V, 0.843 V), stopped | drawn fingers | 374 | 662 | 1.77 | 1.41 |
| 0.70 VDD | schematic | 346 | 763 | 2.20 | 1.70 |
| 0.70 VDD after the change (0.309 V, 0.849 V) | drawn fingers | 371 | 691 | 1.87 | 1.48 |

The pull-up barely changes between 0.60 and 0.70 VDD, so this is no failure of the clamp on the ring current: the
ring at the rail runs only 6 % above its window-top frequency. The clock buffer alone, driven by a trapezoid at this
crossing, follows 2.0 GHz when its input swings from 0 or 0.15 V, but stops between 1.5 and 1.7 GHz when the input
bottoms at 0.31 V, because its input pfet then has only about 0.4 V of overdrive.

## Fix

vtoi's pull-down bias device Xcp is now 6.4 um wide instead of 6 um, which raises vbn by 6 to 7 mV and gives the
drawn ring's pull-down path about 1.87 times its pull-up. The ring's low level at this crossing falls from 0.31 to
0.26 V and n1 reaches 1.35 V at the rail. Rv is 43.5 um long instead of 42.75 um to take back the frequency that the
stronger pull-down adds at code 0.

## Results

All figures come from the oscillator deck above on the extracted ring, with vc held, measured over whole clk_out
cycles from 70 to 90 ns (window edges) or from 90 to 110 ns (sweep over vc).

| Corner, code | Frequency at 0.40 VDD, GHz (before, after) | Frequency at 0.60 VDD, GHz (before, after) | Gain from 0.48 to 0.52 VDD, GHz/V (before, after) |
|---|---|---|---|
| tt, 0 | 1.1628, 1.1705 | 1.4015, 1.4067 | 0.701, 0.693 |
| tt, 255 | 0.3188, 0.3161 | 0.3957, 0.3904 | 0.226, 0.218 |
| ss, 0 | 0.9160, 0.9135 | 1.1136, 1.1076 | 0.598, 0.588 |
| ss, 255 | 0.2601, 0.2569 | 0.3281, 0.3226 | 0.205, 0.197 |
| ff, 0 | 1.4573, 1.4826 | 1.7531, 1.7769 | 0.837, 0.831 |
| ff, 255 | 0.3836, 0.3836 | 0.4725, 0.4701 | 0.251, 0.245 |

The window edges move by at most 1.7 %. The gain at code 0 falls by 0.8 to 1.7 % and at code 255 by 2.6 to 3.7 %,
because the deeper swing slows the heavily loaded code more than the faster falling edge speeds it. The model bench
fits the gain at each corner, so the loop rows follow it.

With vc at the rail, code 0 runs 11.2, 18.2 and 7.9 % above its window-top frequency at tt, ss and ff (11.3, 18.3
and 8.0 % before, with the rail measured from 55 to 75 ns), and code 255 runs 13.7, 23.6 and 9.2 % above it (13.8, 24.0 and 9.3 % before).

The sweep over vc of 0, 0.3, 0.6, 0.8 and 1.0 VDD at codes 0 and 255 covered the three sign-off corners and the
crossings of -40 and 125 C with 1.71 and 1.89 V at each process, with the process's own R and C. Every one of the
130 runs had clk_out and tap edges. The least peak of n1 was 1.35 V, at ss, -40 C and 1.71 V, code 0 and the rail,
where 1.16 V had failed. Neither code ran more than 24 % above its frequency at 0.60 VDD at any of them.

| Crossing | Code 0 from vc = 0 to VDD, GHz | Code 255 from vc = 0 to VDD, GHz |
|---|---|---|
| ss, -40 C, 1.71 V | 1.039 to 1.330 | 0.326 to 0.436 |
| tt, -40 C, 1.71 V | 1.203 to 1.547 | 0.354 to 0.477 |
| ff, -40 C, 1.71 V | 1.437 to 1.853 | 0.399 to 0.540 |
| ff, 125 C, 1.71 V | 1.191 to 1.835 | 0.306 to 0.510 |
| ss, 125 C, 1.89 V | 0.853 to 1.328 | 0.226 to 0.376 |

## Reverted

In the clean-clone sign-off of 8d70859, the first whole run with this change, the loop bench at ss chose code 0
(code 1 before) and its unstruck twin stopped at 178.5 ns with "Timestep too small" at the bench's enable source,
so every loop row at ss had no value. There was no time left to find out why, so vtoi is back at Xcp 6 um and Rv
42.75 um, the sizes of every earlier sign-off, and the output buffer's stall at ss, -40 C and 1.71 V stands open in
`signoff/pending` as ring-stall-cold.

## Landed with the wider linear range

vtoi's wider linear range (doc/notes/vtoi-linear-range.md) holds a at (vc + v0)/2 up to the window's top at this
crossing, where the old amplifier sagged, so vbp falls lower and the stall moved inside the window. The model
bench's oscillator table at ss and -40 C (`signoff sim signoff/gorset.toml model --corner ss` on 475949c with the
kv model merged) found clk_out stopped at code 0 at 0.58 and 0.60 VDD and failed. The oscillator deck at that
crossing, codes 0 and 16 from 0.50 to 0.70 VDD (a run folder outside the project, extracted ring), gave:

| vtoi | Code 0 at 0.60 VDD, GHz | Code 0 at 0.70 VDD, GHz | Code 16 at 0.70 VDD, GHz |
|---|---|---|---|
| old amplifier, Xcp 6 um | 1.265 | stopped | 1.168 |
| wide range, Xcp 6 um | stopped | stopped | stopped |
| wide range, Xcp 6.4 um, Rv 43.5 um | 1.259 | 1.354 | 1.197 |
| wide range at 22.5 uA a pair, Xcp 6.4 um, Rv 43.5 um (as landed) | 1.260 | 1.360 | 1.202 |

The first three rows are of the amplifier with 15 uA pairs (475949c), the last of the landed one. So the pull-down bias of the first fix is back, Xcp 6.4 um and Rv 43.5 um. The loop bench at ss on the 15 uA amplifier with it
(`signoff sim signoff/gorset.toml loop --corner ss`, 1291 s of CPU and 602 s of wall beside other runs) met every
loop row, where the first attempt had stopped with "Timestep too small": lock 20 of 20, correction +1, 100 fC peak
153.5 ps and recovery 10 cycles, power 2.94 mW, model agreement 1.2 % and 8.6 %, model static lead 32.7 ps. The
model bench at ss on them had no stalled point in its cold table (osc_stalled_points_cold 0).
