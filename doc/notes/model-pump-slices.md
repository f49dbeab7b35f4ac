# Model: the pump current from each slice

The pump sets its current in proportion to N through five binary slices, each with its own R1, and icp equals N. The
model used to measure R1 only at N = 20, where slices 16 and 4 are on, and scaled that one figure by N for every
other ratio. Slices 8, 2 and 1 were never simulated, so a slice drawn at the wrong weight could not reach the loop
figures, although it sets the pump at N = 10 to 19. The widest loop sits at N = 10 (slices 8 and 2) at every corner,
so those are the slices that matter most.

The characterisation now sweeps vc across the window once for each slice alone, with up held on and then dn, beside
the sweep of the whole pump at N = 20. All twelve sweeps run on one pump instance whose inputs are changed between
them. At tt a deck with one pump copy for each sweep gave the same figures but took 78 s of CPU instead of 2 s,
nearly all of it spent expanding the kit's device subcircuits. Each slice's R1 is the least-squares fit through the
origin of its current against (VDD - vc) for up and vc for down, as for the whole pump. With vc forced the slices
share only vc, so slices 16 and 4 must add up to the whole pump within 1 %. This catches a sweep taken on the wrong
icp bits. The parameter file carries `r1_up_sliceK_ohm` and `r1_dn_sliceK_ohm` for K = 0 to 4, and `r1_up_ohm` and
`r1_dn_ohm` stay as the figure of one unit at N = 20. The sampled-loop sweep and the event model take the pump's
conductance as the sum over the slices that icp turns on.

Each slice's R1 times its weight should come out near 260 kΩ. The fit refuses a slice only outside 65 kΩ to 1.04 MΩ.
The range is wide on purpose, because a slice drawn at a neighbouring weight is off by a factor of two, and we want
that error to show up in the bandwidth and phase margin rows rather than stop the fit. The model bench at tt on
commit dfe8cb4 with this change (pump on its schematic) measured:

| Slice (weight) | R1 up, kΩ | R1 down, kΩ | Up times weight, kΩ | Down times weight, kΩ |
|---|---|---|---|---|
| 0 (1) | 262.3 | 257.6 | 262.3 | 257.6 |
| 1 (2) | 132.5 | 127.7 | 265.0 | 255.4 |
| 2 (4) | 65.88 | 64.18 | 263.5 | 256.7 |
| 3 (8) | 32.83 | 32.19 | 262.6 | 257.5 |
| 4 (16) | 16.45 | 16.06 | 263.2 | 256.9 |

The slices are binary within about 1 %, so the loop figures barely move. At N = 20 the sum over slices equals the old
measurement, and the least crossover sits at N = 19 or 20. The figures below come from the model. The columns marked
now are the model bench on commit dfe8cb4 with this change, and those marked before are the clean-clone sign-off of
commit adfde2f. Both fit the model to the blocks on their schematic and to the extracted ring.

| Model figure | Limit | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|---|
| Least sampled crossover, MHz | at least 1.5 | 1.930 | 1.930 | 1.904 | 1.905 | 1.891 | 1.891 |
| Greatest closed-loop bandwidth, MHz | at most 5 | 4.173 | 4.176 | 4.478 | 4.474 | 3.933 | 3.940 |
| Least phase margin, degrees | at least 55 | 68.47 | 68.47 | 67.28 | 67.29 | 67.07 | 67.07 |
| Ratio-step settling, µs | at most 2 | 1.131 | 1.131 | 1.309 | 1.309 | 0.911 | 0.911 |

## The planted slice fault

The fault `pump_slice_r1_weight` draws slice 3's R1 at the length of slice 4's (14.53 µm instead of 29.9 µm), as a
resistor line copied from the slice below would be. Slice 3 then reads 17.6 kΩ up and 17.0 kΩ down at tt, nearly
twice its share, and since it is on only at N = 10 to 15 the pump bench's rows at N = 20 cannot see it. In the model
the pump current at N = 10 rises by a factor of 1.69 at tt, and the widest loop with it. The pump bench at tt with
the fault (schematic) still met every row, with 68.4 µA up and 70.1 µA down at N = 20, while its printed N = 10
currents, which no row judges, rose to 57.9 µA up and 60.1 µA down. Without the fault the slices fitted at tt give
34.2 µA up and 35.0 µA down at N = 10 and vc = 0.9 V. The model bench with the fault (commit dfe8cb4 with this change
and the fault's patch) gave:

| Model figure with the fault | Limit | tt | ss | ff |
|---|---|---|---|---|
| Greatest closed-loop bandwidth, MHz | at most 5 | 8.209 | 8.433 | 7.869 |
| Least phase margin, degrees | at least 55 | 62.85 | 59.72 | 64.59 |
| Least sampled crossover, MHz | at least 1.5 | 1.930 | 1.905 | 1.891 |

The other model rows still pass with the fault, so it is judged on `bandwidth_high`. At ff slice 3 read 15.1 kΩ up
and 14.3 kΩ down, or 114 kΩ times its weight, which a range as tight as the whole pump's (130 to 520 kΩ) would have
refused.

With the filter fitted leg by leg (see the note on the filter legs), the model bench at tt with the fault gave a
greatest closed-loop bandwidth of 7.931 MHz and a least phase margin of 62.25°, at N = 10, code 155, so
`bandwidth_high` still fails with it.
