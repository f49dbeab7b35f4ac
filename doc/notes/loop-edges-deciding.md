# Loop edges: the deciding cases

The model's loop sweep decides the rows bandwidth_low and bandwidth_high at cases that `make loop-edges` did not
reach at N = 20: the least crossover at N = 18 to 20 at the bottom of the window, and the greatest bandwidth at N =
10 at its top. The script now reads those cases from the model's own loop run at each corner and runs twin pairs
there. Getting there showed three faults in the script and one in the way a position's figure was taken.

Every figure below comes from `python3 scripts/loop_edges.py FOLDER --corners ss tt --positions crossover bandwidth
--jobs 2` in a run folder outside the project, on the cells of 8ad28a1 (every loop run holds the extracted ring and
every other block on its schematic), with the script of commit aeecb5f unless named. The model's figures come from
its loop run on the parameters fitted at the same corner.

## Three faults

| Fault | Cause | Fix |
|---|---|---|
| A missing tuning point stopped the position (tt and ff, N = 10, 0.599 vdd). | The code search fetched the tuning points of its first code only, and the search then moved to a neighbour. | The tuning points of the code found are simulated when they are missing. |
| A free run that printed `Error: ... out of range for ^` (the lock window's resistor body b.xtop.xlock.xrf.brbody) was dropped at ff top. | The range error comes on the first Newton step. Dynamic gmin stepping then reaches the operating point, and the transient runs to its end, but the common log check voids a run on any error line. | The loop runs forgive a range error that a completed stepping follows, when the log ends with the transient's rusage report. A range error after the operating point, or without a converged stepping, still fails. The model's characterisation keeps the common check. |
| A position that locked just outside the window (ff, code 42 at 0.3985 vdd) was accepted, and drift tracking stepped the code within the twins. | The code was the one running nearest the target at the model's vc, wherever that put the lock. | The code is the one whose lock, after the free run's correction, lies inside the window (thresholds moved inwards by the comparators' offset and vcap's ripple) and nearest the model's vc. Every twin records the code lines, and one whose code changed is not read. |

The second fault was reproduced on the ff top free run of the N = 20 top position (code 69, 1.095 V), and its log is
the fault's test case.

Note that at tt the model's own deciding cases sit outside the window as its comparators see it. The model's sweep
takes any lock between vl_v and vh_v, but its vc_low and vc_high move by cmp_offset_v (1.6 mV at tt), so code 22 at
0.7201 V and code 182 at 1.0780 V lie within 2 mV of a code step. On transistors, the tuning points of code 182
(N = 10) put its lock at 1.0832 V, above the window, and code 181 (1.0769 V after the free run) is taken.

## Pairs that did not repeat

The first two pairs of a position, one from the free run's first fb edge and one centred on the charge sweep's lock
lead, differed by 7 to 8 % at both ss cases (script of ed1832b), more than the 4 to 6 % margins they were to judge.

| Case | First pair | Centred pair | Spread |
|---|---|---|---|
| ss, N = 18, code 2, crossover | 1.619 MHz | 1.499 MHz | 7.7 % |
| ss, N = 10, code 131, bandwidth | 4.434 MHz | 4.753 MHz | 7.0 % |

It is not numerical noise. A sampled loop fitted to model records with 0.8 ps rms of white timing noise (the misfit
of these records) gives the crossover a standard deviation of 1 % and the bandwidth one of 2 %. The loop holds its
lead 11 to 24 ps below where the charge sweep crosses zero (-506.6 against -483.1 ps at the ss crossover case), so
neither pair was centred on the loop's operating point. The first pair's twins started 38 ps below and 22 ps above
the held lead, the centred pair's 7 ps below and 53 ps above, and at the ss bandwidth case the first pair's high
twin started on the held lead and barely moved.

### Fix

The first pair now only measures the start offset and the held lead. The rounds centre their pairs on the held lead,
first with 30 and 60 ps half steps over 24 cycles, then, if those differ by more than 5 %, with 45 and 30 ps over 32
cycles. The figure is the mean of the first round that repeats. No twin starts past the edge of the band where short
dn pulses are swallowed, taken from the charge sweep and moved down by as much as the held lead lies below the
sweep's lock lead.

| Case | Transistor code, vc | Pairs | Spread | Figure | Model |
|---|---|---|---|---|---|
| ss crossover | 2, 0.6903 V | 1.599, 1.558 MHz | 2.6 % | 1.578 MHz | 1.695 MHz |
| ss bandwidth | 131, 1.0244 V | 4.658, 4.705 MHz (round two) | 1.0 % | 4.681 MHz | 4.365 MHz |
| tt crossover | 22, 0.7274 V | 1.572, 1.606 MHz | 2.1 % | 1.589 MHz | 1.789 MHz |
| tt bandwidth | 181, 1.0769 V | 3.332, 3.093 MHz (round two) | 7.5 % | none | 4.043 MHz |

At the tt bandwidth case the two 30 ps pairs agree (3.094 and 3.093 MHz), but the 45 ps pair, whose high twin starts
12 ps below the band's edge, reads 7.7 % more, so the gain there depends on the step and the case stays open. Every
tt bandwidth pair lies below 3.4 MHz, far inside the 4.5 MHz goal. Both crossovers and the ss bandwidth lie inside
their rows by 5 to 6 % but short of the goal of 10 % (1.65 and 4.5 MHz), which the loop itself must close.
