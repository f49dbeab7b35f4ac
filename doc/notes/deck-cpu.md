# Deck benches: CPU a corner

The specification gives every deck bench at most 5 CPU minutes a corner, and the vco bench 10. Measured alone at
tt before the changes below, vco took 694 s, cmp 384 s and pump 367 s, so those three were over. The pfd (195 s)
and divider (220 s) benches were already inside the limit and are unchanged apart from printing their CPU.

## Reading the CPU

Every deck bench now ends its control section with these lines, and signoff reads `cpu_s` as a figure that no row
uses:

    set pid = $$
    shell ps --no-headers -o cputimes -p $pid | xargs -r echo cpu_s "="

ps reads fields 14 and 15 of `/proc/PID/stat` (user and system time) and divides them by the clock tick, so the
figure is ngspice's own CPU in whole seconds, without the children that `shell` starts. The obvious
`/proc/$PPID/stat` does not work inside a deck, because ngspice substitutes every `$` word itself before the shell
sees it. ngspice's own `$$` is its process id, but followed by a space and more words it came out as a bare `$`,
hence the variable. ngspice also expands braces, splits commands at semicolons, strips single quotes and joins an
unquoted `=` to the word before it, so an awk one-liner is out. If ps cannot find the process, `xargs -r` prints
nothing and the figure is missing rather than wrong.

Against `/usr/bin/time` on the clkbuf deck at tt (`run.sp` of a signoff run, run again by hand), the deck printed
`cpu_s = 6` for 6.40 s user and 0.13 s system.

## Changes

| Bench | Change | Time points at tt, before and after |
|---|---|---|
| vco | KLU, `.save v(out) v(vdd)`, maximum step 10 ps to 20 ps | at least 242600 to 122854 for each window edge |
| cmp | KLU, `.save` of the 37 vectors that are read, strobes computed on a 20 ps grid in place of two pulse sources | 116705 to 78225 |
| pump | KLU, `.save` of the 12 vectors that are read, current sweeps in 0.18 V steps (16 points in place of 24) | 10168 and 6533 in the two transients, unchanged |

KLU alone cut the pump's CPU at tt by 17 % (313 against 377 s at similar loads) with every row's figure
unchanged to 0.003 %. The `.save` lines keep
ngspice from storing some hundreds of node vectors at every time point. A forgotten vector makes its measure fail,
which voids the run, so this cannot pass silently.

The vco bench's step was pinned at its maximum, so the step sets the time points directly. At 20 ps a 1.4 GHz
cycle has 36 points, under the 50 we usually give a frequency run, but the figures moved far less than their
margins (tables below). At ff, where the ring is fastest, a cycle has 29 points.

The cmp bench's two strobe sources had 10 ps edges, four a reference cycle. ngspice cuts the step at every source
breakpoint and grows it back over several points, so each edge cost about a dozen points, 38480 in all, a third of
the run. The decisions are now read from a `linearize`d copy of the eight outputs, the window and the expected
outputs, on the run's 20 ps grid, and the strobes are computed from `time`: 1 ns wide, 3 ns after and 4 ns before
each update, as before. Every strobe covers the same 50 samples, so one wrong decision still counts as one. As a
check on the new count, an inverted expectation gave 240 wrong strobes of 240, and windows of one and two strobes
counted 1.005 and 1.995 (1 and 2 after rounding). That block runs last in the deck, because `linearize` leaves its
own plot current.

## CPU

ngspice's CPU seconds grow with the machine's load, so the figures below name it. The first column is the run of
the unchanged benches, the others are the changed benches.

| Bench | limit | tt before (load 5) | tt after (load 10 to 12) | tt after (load 5 to 7) | ss after | ff after |
|---|---|---|---|---|---|---|
| vco | 600 | 779 | 398 | 386 | | 409 (740 before) |
| cmp | 300 | 380 | 275 | 252 | | |
| pump | 300 | 377 | 291 | | 234 (308 before) | 298, and 309 at a load of 7 (412 before) |

The vco and cmp benches are well inside their limits. The pump bench is not: it sits at its 300 s at ff on a loaded
machine, short of the 240 s we aimed at, and every figure is still printed. Its two transients are pinned at their
maximum steps (10 ps to 101 ns, 50 ps to 312 ns), which the ripple and the filter deposits need (see below), and a
third of its transistors are the static copies of the current sweeps, which sit idle through both transients.
Moving the sweeps into a deck of their own would take that third off every transient point, but it needs a new
bench entry in `signoff/gorset.toml` with the current rows pointing at it.

The other deck benches printed these at tt after the change, at a load of 4 to 7 (one run each, the crossed
lockwin rows and two bank samples included).

| Bench | cpu_s |
|---|---|
| pfd | 199 |
| divider | 260 |
| lockwin | 101 to 112 a run, five runs |
| bank | 136 and 154, one a sample |
| clkbuf, bias | 5, 4 |
| ring (`signoff/ring.toml`) | 274 |

## Figures at tt

Before is a copy of commit fc49b24 with only the `cpu_s` lines added, after is the committed deck. The three
before runs ran side by side with the machine loaded to about 5 of its 8 cores, and the three after runs side by
side at a load of 10 to 12, so the CPU seconds are not on equal terms (see the time points above).

| vco | before | after |
|---|---|---|
| fmax_ghz (at least 1.0) | 1.40117 | 1.39838 |
| fmin_ghz (at most 0.5) | 0.318878 | 0.318776 |
| overlap_pct (at least 10) | 19.2857 | 19.2227 |
| step_pct (at most 2) | 1.02130 | 1.01986 |
| cpu_s | 779 | 398 |

| cmp | before | after |
|---|---|---|
| vh_pct, vl_pct, vmid_pct | 59.9857, 39.9857, 49.9838 | 59.9857, 39.9857, 49.9838 |
| vsh_pct, vsl_pct | 50.9839, 48.9839 | 50.9838, 48.9838 |
| cmp_errors, step_errors, checks | 0, 0, 1920 | 0, 0, 1920 |
| offset_hi_mv, offset_lo_mv | 0.0710, 0.1083 | 0.0720, 0.1083 |
| offset_step_hi_mv, offset_step_lo_mv | 0.0247, 0.1348 | 0.0247, 0.1348 |
| offset_mv, step_offset_mv | 0.1083, 0.1348 | 0.1083, 0.1348 |
| power_uw, step_power_uw | 70.0845, 17.7988 | 70.0804, 17.7980 |
| hold_settle_us, hold_error_mv | 2.08335, 0.0624203 | 2.08335, 0.0624203 |
| hold_power_uw, hold_r_ohm | 152.344, 8086.41 | 152.344, 8086.41 |
| cpu_s | 380 | 275 |

| pump | before | after |
|---|---|---|
| hard_up_ua, hard_dn_ua | 68.3935, 70.0894 | 68.3935, 70.0894 |
| plain_up_ua, plain_dn_ua, plain_mismatch_pct | 69.1378, 69.1069, 0.0447 | 69.1378, 69.1069, 0.0447 |
| hard_set_pos_fc, hard_set_neg_fc | 42.9753, 41.2429 | 42.9753, 41.2429 |
| hold_hp_pos_fc, hold_hp_neg_fc | 53.8872, 53.0646 | 53.8872, 53.0645 |
| hold_hn_pos_fc, hold_hn_neg_fc | 54.3995, 49.1150 | 54.3995, 49.1149 |
| lpf_rl3_neg_fc, lpf_c2b3_neg_fc | 92.4951, 93.4851 | 92.4975, 93.4875 |
| hard_power_uw | 46.2182 | 46.2182 |
| hard_ripple_50m_mv, plain_ripple_50m_mv | 0.481682, 0.805758 | 0.481897, 0.805757 |
| quiet_fall_mv | 0.3469 | 0.3346 |
| cpu_s | 377 | 291 |

Every other pump figure moved by under 0.01 %, or by under 0.001 mV for the millivolt peaks. The vco and cmp
figures not listed are intermediate measures.

## Corner checks

The pump bench holds the figures nearest their limits (the hold divider's deposits, 45 to 61 fC against 80 over
the three corners), so we ran it before and after at ss and ff. The vco bench's step change matters most at ff,
where the ring is fastest, so it ran there too.

| pump, ss | before | after |
|---|---|---|
| hard_up_ua, hard_dn_ua, plain_mismatch_pct | 52.692, 59.1011, 0.6456 | 52.692, 59.1011, 0.6456 |
| hard_set_pos_fc, hard_set_neg_fc | 35.8044, 36.5481 | 35.8030, 36.5495 |
| hold_hp_pos_fc, hold_hp_neg_fc | 46.7041, 48.9106 | 46.6990, 48.9149 |
| hold_hn_pos_fc, hold_hn_neg_fc | 47.0058, 45.3831 | 47.0018, 45.3872 |
| lpf_rl3_neg_fc, lpf_c2b3_neg_fc | 62.7187, 93.4417 | 62.7024, 93.4254 |
| hard_power_uw | 42.9590 | 42.9421 |
| hard_ripple_50m_mv, plain_ripple_50m_mv | 0.574697, 0.806860 | 0.553917, 0.822172 |
| hard_offset_fc, quiet_rise_mv | -2.80346, 0.7014 | -2.82657, 0.6141 |
| cpu_s | 308 | 234 |

| pump, ff | before | after |
|---|---|---|
| hard_up_ua, hard_dn_ua, plain_mismatch_pct | 87.6476, 82.2787, -0.2068 | 87.6476, 82.2787, -0.2068 |
| hard_set_pos_fc, hard_set_neg_fc | 49.3200, 44.9428 | 49.3200, 44.9428 |
| hold_hp_pos_fc, hold_hp_neg_fc | 59.7013, 55.6891 | 59.6992, 55.6912 |
| hold_hn_pos_fc, hold_hn_neg_fc | 60.4486, 51.4772 | 60.4468, 51.4792 |
| lpf_rl3_neg_fc, lpf_c2b3_neg_fc | 98.8264, 93.9800 | 98.7659, 93.9325 |
| hard_power_uw | 50.2119 | 50.2119 |
| hard_ripple_50m_mv, plain_ripple_50m_mv | 1.31056, 0.684918 | 1.31063, 0.684918 |
| quiet_fall_mv | 0.8227 | 0.8002 |
| cpu_s | 412 | 309 |

At ff every pump row's figure moved by under 0.07 %. At ss the rows moved by under 0.03 %, but the hardened
pump's 50 MHz ripple moved by 3.6 %, the plain pump's by 1.9 %, the locked offset by 0.8 % and the quiet cycle's
rise by 0.09 mV. A run at ss with KLU as the only change gave exactly these numbers, and the `.save` and sweep
changes gave identical figures on top of it, so the move comes from KLU's different rounding, which the solver's
tolerances allow on these sub-millivolt figures. None of them has a limit. We kept KLU, because without it the
pump bench is over its 300 s.

| vco, ff | before | after |
|---|---|---|
| fmax_ghz | 1.75198 | 1.74639 |
| fmin_ghz | 0.383068 | 0.383068 |
| overlap_pct | 18.9426 | 18.8362 |
| step_pct | 1.10483 | 1.09909 |
| cpu_s | 740 | 409 |

The largest move at ff is 0.3 % of fmax (5.6 MHz against a margin of 750 MHz) and 0.006 points of the code step
(against a margin of 0.9 points).

## What did not work

| Tried | Result |
|---|---|
| cmp segments of 0.4 us in place of 0.8 us (16.4 to 11.2 us) | 76 wrong window decisions and 36 wrong step decisions at tt. The comparator's input filter (a 0.35 by 40 um high-po resistor into a 31 by 31 um MIM capacitor at each gate) has not settled 200 ns after a 180 mV jump between taps, so the 0.8 us segments stay. |
| cmp maximum step 0.8 ns in place of 0.4 ns | 12 % fewer points. Not taken, because 0.4 ns with gear is the setting that cured the latch ringing (`cmp-trap-ringing.md`). |
| pump second transient at 100 ps in place of 50 ps | 3566 points in place of 6533, but the filter deposits moved by 5 % and the check figures by 10 % |
| pump first transient at 12.5 ps or 15 ps in place of 10 ps | the rows moved by under 0.3 %, but the plain pump's ripple by 6 and 10 %, the hardened pump's 50 MHz ripple by 2 and 5 % and the locked offsets by 2 to 5 % |
| pump with the locked cycle and every deposit 20 ns earlier | 20 % fewer points in the first transient and the rows within 0.07 %, but the hardened pump's 50 MHz ripple fell by 14 %, because the second reference cycle has not yet settled where the third has |
| pump current sweeps from 0.72 to 1.08 V in 0.18 V steps | the measure at 1.08 V fell just outside the sweep and failed |
| pump static copies inside `.if`, dropped with `alterparam` and `reset` before the transients | the reset's new parse stopped on undefined kit parameters (crdlm4, crdlm5), so the run failed at every corner |

## Runs

Every run was `signoff sim signoff/gorset.toml BENCH --corner CORNER -j 1` into a scratch folder for each run on
2026-12-21, on this 8-core machine shared with other work. Before means a scratch copy of commit fc49b24 with only
the `cpu_s` lines added. After means the committed benches: vco at 63d7b10, cmp at aa2c9c7, pump at 7d1a8ee.

| Run | Benches and corners | Started | Load |
|---|---|---|---|
| before | vco, cmp, pump at tt, side by side | 20:36 | 5 |
| after | vco, cmp, pump at tt, side by side | 21:19 | 10 to 12 |
| before and after | pump at ss, then at ff | 21:32, 21:38 | 7 |
| before, after | vco at ff | 21:27, 21:43 | 7 |
| KLU alone | pump at ss | 21:43 | 6 |
| after, under `/usr/bin/time` | pump at ff, cmp and vco at tt | 21:50 | 5 to 7 |

In the last row `/usr/bin/time` around signoff gave 301.0, 254.6 and 390.3 s of user and system time against the
decks' own 298, 252 and 386 s, the difference being signoff's own Python.

## Characterisation decks shared between command benches

The model's characterisation (`fit.characterise`) runs 11 decks at the corner's temperature, and the model bench
two more oscillator tables at -40 and 125 C. The model, noise and loop benches each run it in their own folder, so
without sharing the same 11 decks ran three times at tt and twice at ss and ff. When `GORSET_CACHE` names a folder,
`fit.run_decks` runs each deck through `spice.run_deck`, which files the deck's outputs there under a hash of
everything that can change them. `.ci/run` points it at a fresh `build/ci/cache` after the tests. Without the
variable every deck runs as before.

The key is a SHA-256 over these parts:

| Part | How it enters |
|---|---|
| deck text | the run folder's path replaced by `${SIGNOFF_DIR}` |
| files included from the run folder (header, netlist, and anything they include) | their lines outside subcircuits, and only the subcircuits that the deck calls, directly or through other subcircuits, with comment lines dropped |
| files included from the PDK | path, size and modification time |
| any other included file | path and content |
| ngspice | path of the binary and the whole `ngspice -v` text |
| start-up files | `.spiceinit` from `$SPICE_USERINIT_DIR`, `$HOME` and the run folder, with the project's path as a token |

Comment lines are dropped from the included files because signoff writes the bench's name into the netlist's
first line (`* The cells of bench model`), and an included file has no title line. A planted fault changes a cell,
so the decks that call it get new keys and run again, while the decks that never reach it keep theirs: for the
pump slice's R1 fault, the charge, ripple and gain decks run again at each corner and the oscillator, slip, divider,
window, filter and leg decks are reused (checked on the decks of the model bench at tt with the patch applied to the
netlist). signoff's `.spiceinit` names the project's path as a search path, which differs in a fault's copy, so
that path is written as a token. A netlist whose subcircuits cannot be told apart (a definition left open or one
inside another) is keyed whole.

A deck's outputs are its log and every file in the run folder whose name starts with the deck's name and a dot
(`fit_legs.txt.leg0`, `fit_filter.txt.ac`). Before a deck runs, its control section is read for `wrdata`, `write`
and similar commands and for `>` redirections, and a target outside that rule fails the bench, as does a command
whose files the cache cannot follow (`shell`, `cd`, `source`). A test builds every characterisation deck and checks
that all of them pass.

An entry is a folder of those files and a manifest of their SHA-256 hashes. It is written under a temporary name
and renamed into place, and an entry whose files do not match the manifest counts as a miss and is replaced. The
stored log has the folder's path as the token, which is put back on the way out. A run that fails (non-zero exit or
`trouble_lines`) is never stored.

Two benches that want the same key at once run it once. The bench that runs it holds an `flock` on
`locks/KEY.lock` until the entry is stored, and the other waits on that lock before it asks `Slots` for a core, so
waiting costs no core. A deck whose key is busy first goes to the back of the bench's own queue, so the bench runs
its other decks meanwhile. A crashed holder releases its lock with its process, and a failed run leaves no entry,
so the waiter then runs the deck itself.

Each bench still prints what it spent itself: `cpu_fit_NAME_s` is 0 for a reused deck, `fit_cpu_s` sums only the
decks that the bench ran, and `fit_reused_decks` counts the reused ones. Which bench runs a shared deck depends on
timing, so these figures move between runs while their sum over the benches stays the same.

### Measured at tt

The model and noise benches ran side by side with `signoff sim -j 2 ... model noise --corner tt` at commit
9757821, once without `GORSET_CACHE` and once with an empty cache, with one shared slot, so at most three ngspice
processes ran at once. The machine carried other work at a load of 4 to 6. CPU is user plus system time of
`signoff sim` and all its children.

| Run | Wall | CPU | model `fit_cpu_s` | noise `fit_cpu_s` | reused decks (model, noise) |
|---|---|---|---|---|---|
| without the cache | 722 s | 1511 s | 727 | 480 | 0, 0 |
| with the cache | 439 s | 1065 s | 527 | 249 | 9, 2 |

The cache saved 446 CPU seconds (30 %) and 283 s of wall time. In the second run the model bench ran the three
oscillator tables and the N = 10 charge deck, the noise bench ran the other eight, and each reused the rest. Every
figure other than the CPU figures was identical in the two runs (133 of the model bench and 122 of the noise bench,
`noise_cpu_s` aside), and so were both benches' `model.params`.

### Expected saving in CI

Each shared deck runs once a corner in place of three times at tt and twice at ss and ff. From the per-deck CPU of
the clean-clone CI run of 59c8be2, the repeats were the noise bench's 371 s and the loop bench's 433 s at tt, and
the loop bench's 390 s at ss and 484 s at ff, so a whole sign-off should save about 1680 CPU seconds. The pump
slice's planted fault reruns the model bench at three corners, and since its copy reuses the decks that do not call
the pump, about 1150 CPU seconds more come off its characterisation.

### Recorded vectors only

The transient decks of the characterisation now carry a `.save` line with exactly the vectors that their `wrdata`
lines write (`fit.kept`), as the deck benches above do. The filter, gain and leg decks take about a second each
and are left as they were. Each changed deck ran beside its unchanged copy at tt, from the decks and header of the
run without the cache above, with signoff's `.spiceinit`, at a load of 6 to 7. Every record came out byte for byte
the same.

| Deck | CPU before | CPU after |
|---|---|---|
| `fit_osc0` | 151.1 s | 142.7 s |
| `fit_charge20` | 80.9 s | 76.0 s |
| `fit_ripple` | 48.8 s | 45.6 s |
| `fit_divider` | 35.8 s | 33.9 s |
| `fit_slip_up` | 25.8 s | 24.9 s |
| `fit_window` | 11.1 s | 10.5 s |

The model and noise benches then ran again at commit 545b7d3 with an empty cache, as above, at a load of about 7.
They took 403 s of wall time and 915 s of CPU, with `fit_cpu_s` at 346 and 298 s (9 and 2 decks reused). Every
figure other than the CPU figures and both `model.params` files were identical to the run without the cache. The
characterisation's CPU fell by 17 % against the cached run before the change, more than the 3 to 7 % of the pairs
above, so part of that fall comes from the different load. We expect the `.save` lines to take about 5 % off the
1600 to 1800 CPU seconds that the characterisation still costs a sign-off with the cache.

## The pump's current sweeps in a bench of their own

The pump bench carried a static copy of the hardened and the plain pump for its current sweeps, a third of its
transistors, idle through both transients. The sweeps now run in `benches/pump_dc.sp` (bench `pump_dc`), and the
rows pump_up_current, pump_down_current and plain_pump_match read it. Run at the three corners on the cells of
6455eb6 (signoff sim, load 6 to 9), the pump bench took 162, 154 and 159 CPU s at tt, ss and ff against 298, 268 and 292 s before, and
pump_dc took 1 to 2 s. The current figures are the same to the last printed digit as those of the whole bench
before the split at every corner.
