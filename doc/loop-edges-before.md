# Small-signal loop gain at the edges of the control window

Generated, before the pump steered its down switches, by `python3 scripts/loop_edges.py FOLDER` (scripts/loop_edges.py of commit b93f7fc) from the runs in a run folder outside the project (FOLDER), made on 2026-12-23 on the cells of commit 2ce3a1b. Do not edit by hand.

The model judges the bandwidth rows with the pump's small-signal current at lock. We measure that current on the transistor loop at the bottom, middle and top of the control window (lock vc near 0.42, 0.50 and 0.58 of vdd) at N = 20, 1.0 GHz out. Every loop run holds the extracted ring, every other block on its schematic, and the logic through d_cosim.

At each position the code is the one whose extracted ring, in the oscillator deck, runs nearest 1.0 GHz at that vc. Three tuning points 0.04 vdd apart give the lock vc and the ring's gain Kv there, and a free run of the loop corrects both, as the loop bench presets its twin. A charge deck at the lock vc (PFD, pump and filter, leads from -600 to 420 ps every 30 ps) gives the lock lead, where the charge per cycle crosses zero. A lead is fb minus ref, so a positive lead has ref ahead.

Two twins then start in lock, ref ahead of the first fb edge by the lock lead less and plus 30 ps, and run 16 reference cycles. Their difference of fb minus ref, cycle by cycle, is a 60 ps step answered by the loop's small-signal gain, and the start-up disturbance that the twins share drops out of it. The sampled loop (R2 beside C2 in series with C1 at the model's filter values for the corner, the ring's Kv, and the pump acting at each reference edge with a charge of the current times the error) is fitted to that record with the pump current as its one free parameter. The model's current is its own pump_lock_a at the same vc, and the two must agree within 10 %.

The first pair takes its first fb edge from the free run. The start of the loop moves that edge by tens of ps in both twins (the start offset below, positive for a later edge), so the first pair's twins start that far from the leads asked. The centred pair starts from the first fb edge that the first pair measured, so its twins' first errors lie at the lock lead less and plus the half step.

The model's figures (its current, its table's Kv, the filter values and its bandwidth) come from the model's parameters, fitted from block simulations at the corner by the model's characterisation. Everything else comes from the transistor runs.

| Corner | Position | Code | vc, V (share) | Kv ring / model, MHz/V | Lock lead, ps | Start offset, ps | Held lead, ps | Charge slope, fC/ns | Model current, uA | Fitted current, uA (first / centred) | Ratio (first / centred) | Gain ratio, centred | Bandwidth centred / model, MHz | Misfit (first / centred) | Within 10 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | bottom | 18 | 0.7626 (0.424) | 503 / 550 | 93.4 | 28.2 | 75.9 | 113.0 | 66.3 | 113.7 / 105.3 | 1.717 / 1.589 | 1.453 | 4.04 / 2.66 | 2.0 / 1.8 % | no |
| tt | middle | 28 | 0.9092 (0.505) | 566 / 557 | 127.6 | 52.7 | 113.9 | 96.6 | 73.4 | 74.8 / 89.7 | 1.019 / 1.223 | 1.243 | 3.85 / 3.00 | 4.5 / 2.9 % | no |
| tt | top | 38 | 1.0467 (0.581) | 498 / 523 | 183.0 | 58.5 | 162.0 | 60.1 | 62.0 | 60.6 / 63.5 | 0.977 / 1.023 | 0.975 | 2.30 / 2.36 | 2.0 / 2.1 % | yes |
| ss | bottom | 0 | not reached | | | | | | | | | | | | | |
| ss | middle | 1 | 0.8599 (0.503) | 592 / 608 | 270.6 | 99.7 | 251.0 | 54.0 | 60.5 | 56.2 / 58.6 | 0.929 / 0.968 | 0.943 | 2.93 / 3.14 | 1.6 / 1.9 % | yes |
| ss | top | 10 | 0.9977 (0.583) | 572 / 572 | 382.4 | 118.4 | 363.2 | 43.4 | 50.7 | 42.4 / 40.6 | 0.837 / 0.800 | 0.800 | 1.92 / 2.41 | 1.0 / 0.5 % | no |
| ff | bottom | 45 | 0.7981 (0.422) | 501 / 546 | 35.8 | -43.2 | 23.0 | 170.8 | 115.3 | 198.9 / 195.8 | 1.726 / 1.699 | 1.560 | 7.80 / 4.22 | 2.0 / 1.1 % | no |
| ff | middle | 57 | 0.9483 (0.502) | 546 / 518 | 58.1 | -38.2 | 33.4 | 134.0 | 128.7 | 177.7 / 116.9 | 1.380 / 0.908 | 0.957 | 4.29 / 4.53 | 4.5 / 4.0 % | no |
| ff | top | 69 | 1.0952 (0.579) | 448 / 486 | 83.6 | -30.8 | 58.8 | 105.0 | 108.7 | 117.5 / 98.5 | 1.081 / 0.907 | 0.836 | 2.86 / 3.45 | 12.8 / 6.8 % | yes |

The model's current misses the fitted one by more than 10 % in one pair or both at tt bottom, tt middle, ss top, ff bottom, ff middle.

The held lead is the loop's own lead over the last four cycles of the centred pair's twins. The gain ratio is the fitted current times the ring's Kv over the model's current times its table's Kv. The bandwidth is the sampled closed loop's -3 dB frequency, and the misfit is the rms difference of the fitted sampled loop and the record over the cycles after the step, as a share of the step.

- At ss, bottom: the nearest code, 0, runs at 932 MHz at 0.42 vdd and locks at 0.838 V (0.490 vdd), so no code puts the lock vc there.

## Step records, first pair

fb minus ref of the low-lead twin less that of the high-lead twin at each reference edge, in ps.

| Cycle | tt bottom | tt middle | tt top | ss middle | ss top | ff bottom | ff middle | ff top |
|---|---|---|---|---|---|---|---|---|
| 0 | -57.9 | -61.1 | -58.7 | -60.1 | -60.2 | -58.4 | -60.3 | -59.5 |
| 1 | -36.6 | -41.0 | -46.4 | -46.7 | -49.0 | -25.8 | -23.0 | -38.1 |
| 2 | -18.3 | -34.0 | -35.7 | -33.8 | -40.8 | -6.6 | -8.0 | -23.7 |
| 3 | -11.2 | -21.1 | -30.4 | -21.8 | -32.0 | -1.0 | -4.5 | -13.6 |
| 4 | -4.5 | -12.1 | -21.7 | -14.4 | -24.6 | 1.5 | -3.4 | -11.0 |
| 5 | -0.8 | -8.1 | -12.5 | -9.8 | -17.7 | 2.8 | -2.1 | -9.3 |
| 6 | 1.4 | -2.1 | -9.0 | -6.7 | -12.8 | 3.1 | 0.9 | -5.3 |
| 7 | 2.2 | 1.6 | -6.7 | -2.6 | -9.7 | 3.0 | 4.1 | -7.2 |
| 8 | 3.7 | 3.4 | -3.9 | -0.2 | -5.4 | 2.9 | 3.5 | -3.5 |
| 9 | 4.9 | 2.7 | -2.8 | 1.5 | -2.4 | 2.8 | 3.8 | -2.8 |
| 10 | 5.4 | 3.3 | 1.4 | 2.9 | -0.6 | 2.7 | 3.0 | -1.5 |
| 11 | 6.3 | 4.0 | 3.2 | 3.8 | 0.7 | 2.5 | 3.8 | -3.3 |
| 12 | 6.6 | 0.5 | 4.2 | 4.3 | 2.0 | 2.3 | 2.6 | -2.6 |
| 13 | 5.7 | 2.3 | 5.0 | 3.6 | 3.4 | 2.1 | 3.7 | -3.8 |
| 14 | 5.6 | 2.1 | 6.5 | 3.5 | 4.3 | 2.0 | 2.3 | -3.0 |
| 15 | 4.9 | 0.9 | 6.1 | 2.9 | 4.5 | 1.7 | 3.6 | -3.8 |

The twins' own first and last errors, in ps:

| Position | Low twin, first / last | High twin, first / last |
|---|---|---|
| tt bottom | 92.6 / 76.7 | 150.5 / 71.7 |
| tt middle | 149.7 / 110.7 | 210.9 / 109.7 |
| tt top | 212.2 / 158.6 | 270.9 / 152.5 |
| ss middle | 340.2 / 242.8 | 400.3 / 239.9 |
| ss top | 470.7 / 354.9 | 530.9 / 350.3 |
| ff bottom | -36.6 / 26.0 | 21.8 / 24.3 |
| ff middle | -10.2 / 43.7 | 50.1 / 40.1 |
| ff top | 23.2 / 65.2 | 82.6 / 69.0 |

The logic raised no loss of lock in these twins.

## Step records, centred pair

fb minus ref of the low-lead twin less that of the high-lead twin at each reference edge, in ps.

| Cycle | tt bottom | tt middle | tt top | ss middle | ss top | ff bottom | ff middle | ff top |
|---|---|---|---|---|---|---|---|---|
| 0 | -59.9 | -57.5 | -60.6 | -61.4 | -59.0 | -61.5 | -60.9 | -62.1 |
| 1 | -35.9 | -41.4 | -49.6 | -48.2 | -49.4 | -26.3 | -36.4 | -37.4 |
| 2 | -23.9 | -25.6 | -34.6 | -33.9 | -39.5 | -8.8 | -19.8 | -25.3 |
| 3 | -13.1 | -15.2 | -25.4 | -23.1 | -31.6 | 0.9 | -10.8 | -23.0 |
| 4 | -6.5 | -4.1 | -19.8 | -15.7 | -24.6 | 3.1 | -4.2 | -16.0 |
| 5 | -3.1 | -0.9 | -15.2 | -7.7 | -18.2 | 4.2 | -2.0 | -11.4 |
| 6 | -0.5 | 2.1 | -11.3 | -3.4 | -14.0 | 4.9 | -1.0 | -7.1 |
| 7 | 1.7 | 4.0 | -7.3 | 0.1 | -10.2 | 5.2 | 0.4 | -6.5 |
| 8 | 2.7 | 4.5 | -3.2 | 1.7 | -7.1 | 5.2 | -0.5 | -0.8 |
| 9 | 3.9 | 5.3 | 1.7 | 2.9 | -4.4 | 5.1 | 4.0 | 2.0 |
| 10 | 4.2 | 4.9 | 2.1 | 3.7 | -2.3 | 4.6 | 6.4 | 6.0 |
| 11 | 4.9 | 6.4 | 3.0 | 4.0 | 0.3 | 4.6 | 6.1 | 5.1 |
| 12 | 5.4 | 4.8 | 4.0 | 4.8 | 1.6 | 4.1 | 6.1 | 5.9 |
| 13 | 5.2 | 6.2 | 5.1 | 5.1 | 2.5 | 4.4 | 6.8 | 2.8 |
| 14 | 5.5 | 4.7 | 6.3 | 5.4 | 3.3 | 3.2 | 7.9 | 2.7 |
| 15 | 5.7 | 6.1 | 6.6 | 5.7 | 4.0 | 2.1 | 8.0 | 5.7 |

The twins' own first and last errors, in ps:

| Position | Low twin, first / last | High twin, first / last |
|---|---|---|
| tt bottom | 62.6 / 78.7 | 122.5 / 73.0 |
| tt middle | 99.1 / 116.6 | 156.6 / 110.5 |
| tt top | 153.2 / 164.7 | 213.8 / 158.0 |
| ss middle | 240.2 / 252.7 | 301.6 / 247.1 |
| ss top | 353.1 / 364.0 | 412.1 / 360.0 |
| ff bottom | 4.4 / 24.3 | 65.9 / 22.2 |
| ff middle | 27.5 / 38.0 | 88.4 / 30.0 |
| ff top | 53.8 / 61.5 | 115.9 / 55.8 |

The logic raised no loss of lock in these twins.

## Run times

CPU and wall time of every ngspice run, each single-threaded, at most 4 at once, on a machine that other simulations shared.

| Run | CPU, s | Wall, s | ngspice |
|---|---|---|---|
| ff/bottom/centred_high | 271 | 272 | ran |
| ff/bottom/centred_low | 311 | 312 | ran |
| ff/bottom/charge | 17 | 18 | failed (1) |
| ff/bottom/charge | 148 | 153 | ran |
| ff/bottom/free | 87 | 88 | ran |
| ff/bottom/osc_0_0.794 | 51 | 103 | ran |
| ff/bottom/osc_128_0.794 | 44 | 82 | ran |
| ff/bottom/osc_44_0.794 | 42 | 67 | ran |
| ff/bottom/osc_45_0.718 | 41 | 45 | ran |
| ff/bottom/osc_45_0.794 | 37 | 37 | ran |
| ff/bottom/osc_45_0.869 | 41 | 48 | ran |
| ff/bottom/osc_46_0.794 | 40 | 45 | ran |
| ff/bottom/osc_47_0.794 | 35 | 36 | ran |
| ff/bottom/twin_high | 317 | 318 | ran |
| ff/bottom/twin_low | 320 | 322 | ran |
| ff/middle/centred_high | 276 | 277 | ran |
| ff/middle/centred_low | 275 | 276 | ran |
| ff/middle/charge | 99 | 99 | ran |
| ff/middle/free | 87 | 87 | ran |
| ff/middle/osc_0_0.945 | 51 | 95 | ran |
| ff/middle/osc_0_0.945 | 31 | 31 | ran |
| ff/middle/osc_128_0.945 | 45 | 55 | ran |
| ff/middle/osc_128_0.945 | 28 | 29 | ran |
| ff/middle/osc_56_0.945 | 42 | 50 | ran |
| ff/middle/osc_56_0.945 | 28 | 28 | ran |
| ff/middle/osc_57_0.869 | 29 | 30 | ran |
| ff/middle/osc_57_0.869 | 37 | 37 | ran |
| ff/middle/osc_57_0.945 | 40 | 48 | ran |
| ff/middle/osc_57_0.945 | 33 | 33 | ran |
| ff/middle/osc_57_1.021 | 30 | 30 | ran |
| ff/middle/osc_57_1.021 | 35 | 35 | ran |
| ff/middle/osc_58_0.945 | 41 | 47 | ran |
| ff/middle/osc_58_0.945 | 40 | 40 | ran |
| ff/middle/osc_59_0.945 | 48 | 48 | ran |
| ff/middle/osc_59_0.945 | 32 | 32 | ran |
| ff/middle/twin_high | 352 | 353 | ran |
| ff/middle/twin_low | 399 | 399 | ran |
| ff/model/fit_charge10 | 75 | 80 | ran |
| ff/model/fit_charge20 | 72 | 73 | ran |
| ff/model/fit_divider | 39 | 73 | ran |
| ff/model/fit_filter | 1 | 2 | ran |
| ff/model/fit_gain | 4 | 9 | ran |
| ff/model/fit_legs | 1 | 2 | ran |
| ff/model/fit_osc0 | 133 | 247 | ran |
| ff/model/fit_ripple | 24 | 24 | ran |
| ff/model/fit_slip_dn | 21 | 25 | ran |
| ff/model/fit_slip_up | 23 | 41 | ran |
| ff/model/fit_window | 7 | 7 | ran |
| ff/top/centred_high | 298 | 299 | ran |
| ff/top/centred_low | 274 | 276 | ran |
| ff/top/charge | 103 | 103 | ran |
| ff/top/free | 85 | 85 | ran |
| ff/top/osc_0_1.096 | 47 | 98 | ran |
| ff/top/osc_0_1.096 | 41 | 48 | ran |
| ff/top/osc_128_1.096 | 37 | 62 | ran |
| ff/top/osc_128_1.096 | 30 | 30 | ran |
| ff/top/osc_68_1.096 | 37 | 45 | ran |
| ff/top/osc_68_1.096 | 31 | 31 | ran |
| ff/top/osc_69_1.021 | 28 | 28 | ran |
| ff/top/osc_69_1.096 | 44 | 53 | ran |
| ff/top/osc_69_1.096 | 29 | 29 | ran |
| ff/top/osc_69_1.172 | 27 | 27 | ran |
| ff/top/osc_70_1.096 | 40 | 49 | ran |
| ff/top/osc_70_1.096 | 29 | 29 | ran |
| ff/top/osc_71_1.096 | 45 | 48 | ran |
| ff/top/osc_71_1.096 | 30 | 30 | ran |
| ff/top/twin_high | 291 | 293 | ran |
| ff/top/twin_low | 292 | 293 | ran |
| ss/bottom/osc_0_0.650 | 25 | 25 | ran |
| ss/bottom/osc_0_0.718 | 38 | 46 | ran |
| ss/bottom/osc_0_0.718 | 28 | 28 | ran |
| ss/bottom/osc_0_0.787 | 26 | 26 | ran |
| ss/bottom/osc_128_0.718 | 28 | 28 | ran |
| ss/bottom/osc_128_0.718 | 37 | 38 | ran |
| ss/bottom/osc_1_0.718 | 36 | 36 | ran |
| ss/bottom/osc_2_0.718 | 35 | 41 | ran |
| ss/middle/centred_high | 271 | 272 | ran |
| ss/middle/centred_low | 244 | 245 | ran |
| ss/middle/charge | 86 | 86 | ran |
| ss/middle/free | 68 | 68 | ran |
| ss/middle/osc_0_0.855 | 46 | 68 | ran |
| ss/middle/osc_0_0.855 | 25 | 26 | ran |
| ss/middle/osc_128_0.855 | 37 | 41 | ran |
| ss/middle/osc_128_0.855 | 25 | 25 | ran |
| ss/middle/osc_1_0.787 | 26 | 26 | ran |
| ss/middle/osc_1_0.855 | 25 | 25 | ran |
| ss/middle/osc_1_0.923 | 26 | 26 | ran |
| ss/middle/osc_2_0.855 | 26 | 26 | ran |
| ss/middle/osc_3_0.855 | 26 | 26 | ran |
| ss/middle/twin_high | 220 | 221 | ran |
| ss/middle/twin_low | 229 | 230 | ran |
| ss/model/fit_charge10 | 63 | 67 | ran |
| ss/model/fit_charge20 | 62 | 68 | ran |
| ss/model/fit_divider | 29 | 52 | ran |
| ss/model/fit_filter | 1 | 1 | ran |
| ss/model/fit_gain | 2 | 4 | ran |
| ss/model/fit_legs | 1 | 1 | ran |
| ss/model/fit_osc0 | 84 | 89 | ran |
| ss/model/fit_ripple | 23 | 23 | ran |
| ss/model/fit_slip_dn | 19 | 39 | ran |
| ss/model/fit_slip_up | 18 | 18 | ran |
| ss/model/fit_window | 7 | 8 | ran |
| ss/top/centred_high | 274 | 275 | ran |
| ss/top/centred_low | 258 | 259 | ran |
| ss/top/charge | 85 | 85 | ran |
| ss/top/free | 66 | 66 | ran |
| ss/top/osc_0_0.992 | 40 | 67 | ran |
| ss/top/osc_0_0.992 | 27 | 28 | ran |
| ss/top/osc_10_0.923 | 27 | 27 | ran |
| ss/top/osc_10_0.992 | 26 | 26 | ran |
| ss/top/osc_10_1.060 | 28 | 28 | ran |
| ss/top/osc_11_0.992 | 26 | 26 | ran |
| ss/top/osc_128_0.992 | 31 | 32 | ran |
| ss/top/osc_128_0.992 | 26 | 26 | ran |
| ss/top/osc_12_0.992 | 27 | 27 | ran |
| ss/top/osc_9_0.992 | 27 | 27 | ran |
| ss/top/twin_high | 223 | 224 | ran |
| ss/top/twin_low | 238 | 239 | ran |
| tt/bottom/centred_high | 256 | 257 | ran |
| tt/bottom/centred_low | 255 | 256 | ran |
| tt/bottom/charge | 80 | 81 | ran |
| tt/bottom/free | 74 | 75 | ran |
| tt/bottom/osc_0_0.756 | 30 | 30 | ran |
| tt/bottom/osc_128_0.756 | 36 | 36 | ran |
| tt/bottom/osc_17_0.756 | 28 | 28 | ran |
| tt/bottom/osc_18_0.684 | 28 | 28 | ran |
| tt/bottom/osc_18_0.756 | 39 | 39 | ran |
| tt/bottom/osc_18_0.828 | 26 | 26 | ran |
| tt/bottom/osc_19_0.756 | 36 | 39 | ran |
| tt/bottom/osc_20_0.756 | 26 | 26 | ran |
| tt/bottom/twin_high | 245 | 246 | ran |
| tt/bottom/twin_low | 251 | 252 | ran |
| tt/middle/centred_high | 255 | 256 | ran |
| tt/middle/centred_low | 258 | 259 | ran |
| tt/middle/charge | 97 | 97 | ran |
| tt/middle/free | 76 | 79 | ran |
| tt/middle/osc_0_0.900 | 29 | 29 | ran |
| tt/middle/osc_128_0.900 | 30 | 30 | ran |
| tt/middle/osc_27_0.900 | 29 | 29 | ran |
| tt/middle/osc_28_0.828 | 41 | 51 | ran |
| tt/middle/osc_28_0.900 | 32 | 32 | ran |
| tt/middle/osc_28_0.972 | 30 | 30 | ran |
| tt/middle/osc_29_0.900 | 32 | 32 | ran |
| tt/middle/osc_30_0.900 | 35 | 42 | ran |
| tt/middle/twin_high | 271 | 273 | ran |
| tt/middle/twin_low | 272 | 275 | ran |
| tt/model/fit_charge10 | 60 | 61 | ran |
| tt/model/fit_charge20 | 62 | 62 | ran |
| tt/model/fit_divider | 20 | 20 | ran |
| tt/model/fit_filter | 1 | 1 | ran |
| tt/model/fit_gain | 2 | 2 | ran |
| tt/model/fit_legs | 0 | 0 | ran |
| tt/model/fit_osc0 | 84 | 85 | ran |
| tt/model/fit_ripple | 32 | 54 | ran |
| tt/model/fit_slip_dn | 16 | 17 | ran |
| tt/model/fit_slip_up | 16 | 16 | ran |
| tt/model/fit_window | 7 | 7 | ran |
| tt/top/centred_high | 289 | 290 | ran |
| tt/top/centred_low | 284 | 285 | ran |
| tt/top/charge | 91 | 92 | ran |
| tt/top/free | 71 | 71 | ran |
| tt/top/osc_0_1.044 | 37 | 37 | ran |
| tt/top/osc_128_1.044 | 30 | 30 | ran |
| tt/top/osc_37_1.044 | 29 | 29 | ran |
| tt/top/osc_38_0.972 | 26 | 26 | ran |
| tt/top/osc_38_1.044 | 39 | 39 | ran |
| tt/top/osc_38_1.116 | 30 | 30 | ran |
| tt/top/osc_39_1.044 | 30 | 30 | ran |
| tt/top/osc_40_1.044 | 35 | 38 | ran |
| tt/top/twin_high | 249 | 250 | ran |
| tt/top/twin_low | 256 | 257 | ran |
| all | 14178 | 4194 (first start to last end) | |

A run marked failed stopped early. It was run again, and only the run that finished is read.
