Design review
=============

The plan was reviewed before any circuit was designed, from the specification and the plan alone. Concrete cases
were worked through it by hand and with small loop models (sampled z-domain and cycle by cycle), and no circuit was
simulated for the review. Each finding below was checked, the plan was changed where the table says so, and
bandwidth, phase margin and deposit recovery were recomputed with a sampled loop model over N = 10 to 20, window
position, supply, V0 of +-5 %, R and C corners and R2/R1 of +-2 %.

The last column names the row or bench that covers the finding. Where that part is not built yet, the finding is
listed in ``signoff/pending`` under its number.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 32 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - fatal
     - A 7-bit bank with a 1.5 % LSB spans 2.9:1 (3.5:1 with the window). Covering 0.5 to 1.0 GHz at ss and ff
       needs twice the 1.83:1 R·C spread from ss to ff, so 3.66:1, and extraction at 0.45 to 0.8 of the
       schematic speed shrinks the bank further. No code-0 frequency meets 1.0 GHz at ss and 0.5 GHz at ff.
     - 8-bit bank of MOS unit capacitors, LSB 1.5 % at code 0, 4.8:1 (5.6:1 with the window), unit sized on the
       extracted node. Band search takes 8 trials over codes 0 to 255.
     - ``vco`` bench rows range_top, range_bottom, code_overlap and code_step at every corner, on the ring
       drawn in ``layout/ring.tcl`` and extracted, and ``ring_code_step`` of ``signoff/ring.toml`` on the
       extracted ring alone.
   * - R2
     - fatal
     - Kv/f of 0.45 to 0.7 is a 1.56:1 spread, and the pump gain moves with supply. At N = 20 and ff the sampled
       closed-loop -3 dB bandwidth reached 6.0 MHz and the phase margin fell to 54 to 56°.
     - Kv/f set by a resistor ratio in vtoi, 1/(vc + V0) with V0 = 0.51 VDD. C1 scaled with N (R3). Both
       bandwidth definitions are judged. Recomputed crossover 1.8 to 2.8 MHz, -3 dB 2.5 to 4.0 MHz, phase margin
       at least 64°.
     - ``model`` rows bandwidth_low, bandwidth_high and phase_margin at every corner, over every N, code and window
       position.
   * - R3
     - serious
     - With R2 scaled by 1/N and C1 fixed, the zero at N = 20 sits at fc/2 to fc/2.6. After a 100 fC deposit at low
       loop gain (ff, vc at the window top) the phase undershoots by 7 to 10 % of its peak and takes 21 to 30
       cycles to return within 5 %.
     - C1 scaled with N from the same register (2.4 pF units, 10 fixed and 10 thermometer, idle units tracking
       vcap), so R2·C1 and Icp/C1 do not depend on N. Recomputed at most 14 cycles, peak 0.25 to 0.51 ns.
     - ``loop`` rows deposit_displacement and deposit_recovery at every corner, and the model's deposit
       expressions.
   * - R4
     - serious
     - A one-step change from N = 10 to 11 moves vc by up to 0.21 V, past the 0.18 V half window. Drift tracking
       then steps the code mid-settle, twice within 2.3 µs, and the phase error of 5.8 to 7 ns for 23 to 31
       cycles latches lol.
     - The sequencer masks drift tracking and the lock detector for 128 cycles after every ratio write. The loop
       settles outside the window without a code change, and drift tracking then restores vc one code at a time.
     - ``model`` row ratio_step over every N to N ± 1 at each corner, from anywhere in the window, and a case of the
       logic bench that checks the mask and that no lol is raised.
   * - R5
     - serious
     - The loop run looked for its 20 held cycles by cycle 60, but at ss the phase still drifts 40 to 150 ps then.
       A deposit at cycle 60 met a residue larger than its 5 % band, and lock was read after the last deposit.
     - vc and vcap preset to the lock voltage with a 2 ns phase error, whose settling is the model comparison. The
       100 fC deposit once the phase has settled, 200 fC 50 cycles later, lock judged over the final 20 cycles.
     - ``loop`` bench at every corner. It prints the phase drift over the 10 cycles before the first deposit.
   * - R6
     - serious
     - Counters rated at 500 MHz see 0.55 to 0.9 GHz during a start-up overshoot (1.1 to 1.2 GHz, or 1.3 to
       1.8 GHz with vc at the rail). A lost count makes fb late and drives vc to the rail.
     - vtoi clamps the ring current so that no code runs more than 30 % above its window-top frequency. Prescaler,
       counters and the modulus-control path count at that clamped maximum at every corner. Band search starts
       at the middle code.
     - ``divider`` bench at each corner at the clamped maximum, and the ``loop`` bench's start.
   * - R7
     - minor
     - Band search with the slice code at 0 also opened every R2 leg, so C1 floated at a stale voltage (0 V after
       power-up) and the loop closed up to 50 % low in frequency.
     - A separate pump enable (pen) turns the pump off. R2 and C1 take the new N, and the hold switch charges vcap
       to vmid before counting. Drift tracking starts after the first lock.
     - Logic bench cold start and the model's cold start.
   * - R8
     - minor
     - lockwin measured pulse width, which includes the PFD's 150 to 250 ps reset overlap, so its threshold was
       not 3 ns of phase error.
     - Threshold at 3 ns plus the reset width, ±0.5 ns at every corner, and the model uses the measured value.
     - ``lockwin`` bench at each corner.
   * - R9
     - minor
     - The CPU budget left out the block characterisation that the loop bench repeats at each corner, and the
       mismatch samples reran the whole range sweep.
     - Characterisation in short transients, at most 5 minutes a corner. Mismatch samples on the short ``bank``
       bench. The loop run with its characterisation at most 30 minutes a corner, or else the two-run
       alternative that the specification allows.
     - CI wall time, printed by each ``signoff run``.

The budgets that passed the review: power sums to 5.7 mW against 9 mW, jitter to about 11 ps rms against 15 ps,
the reference spur to about -43 to -45 dBc against -32 dBc, and a one-code step costs at most about 1.3 ns of phase
error, inside the lock detector's 3 ns.

Review of the first loop
------------------------

The first transistor loop was read as a designer reads it (every cell netlist, the benches, the loop bench and its
waveforms at tt, ss and ff), and a clean clone was run through the project's own CI with an empty HOME. The revised
logic was then worked through cycle by cycle by a reader who had no part in it. A second reading of the plan, from
the specification and the plan alone, found four more cases (S1 to S4 below). Nothing was simulated for either
reading; each case was then run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 32 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R10
     - serious
     - At tt the loop bench had not finished within its 40 minutes on a clean clone (the struck and the unstruck
       runs took about 31 CPU minutes each), so lock and the deposit rows had no value.
     - Each corner's loop is split into runs that go side by side: the settling run from the 2 ns phase error, and
       the struck runs with an unstruck twin, started in lock. ngspice lowers trtol from 7 to 1 in any deck with an
       XSPICE instance, which cut the step at every ring edge (93 points a ns); the loop decks set ``xtrtol=7``,
       the default of every other run, and take about 54 points a ns with the logic in all four runs. On a quiet
       machine a point costs about 19 ms, but under the sign-off's own load about 39 ms, so the settling and 100 fC
       runs still took 30 minutes or more there. The two-run loop of R36 replaced them: no loop run now passes
       15 CPU minutes.
     - CPU and wall time of every run, printed by the ``loop`` bench as ``cpu_*_s``; doc/notes/loop-runtime.md.
   * - R11
     - minor
     - The static phase goal named a figure that a run never has, so the goals check failed.
     - Static phase error is a stretch row with no limit.
     - Row static_phase prints at every corner.
   * - R12
     - serious
     - The hold switch put about 60 um of drain junction straight on vc, so a 100 fC deposit there reached the
       filter whole, as into the plain pump.
     - Nothing wide sits on vc. The hold path reaches vc through a series res_high_po, as the pump's R1 isolates
       its switch node.
     - ``pump`` bench: a deposit at every junction on vc beside the slice's switch node.
   * - R13
     - serious
     - lockwin's threshold, timed by R and C alone, was 4.9 ns at ss and -40 °C and 2.2 ns at ff, 125 °C and
       1.71 V. At 2.2 ns a drift step on top of the parked-unit tail sets slip in a locked loop.
     - The ramp current is referred to the reference period, so the threshold is a capacitor ratio times Tref.
     - ``lockwin`` rows at every corner and, through ``at``, at the crossed temperature and supply.
   * - R14
     - minor
     - The constant-gm bias fed no block of the loop. vtoi's tail came from a resistor and lockwin kept its own
       core.
     - The bias cell is the loop's one reference current. vtoi's amplifier tail and lockwin's ramp take mirrors of
       it.
     - The ``loop`` and ``model`` benches hold the bias cell; ``vco`` and ``bank`` feed vtoi from it.
   * - R15
     - minor
     - At N = 10 ten parked C1 units hang on vcap through 1 MOhm each, about 1.2 ns of phase error for
       microseconds after an 11 to 10 step, and the transistor loop runs only at N = 20.
     - The model carries the parked units with a time constant fitted from a short lpf run at N = 10.
     - ``model`` bench fit (park_tau_s) and the rows ratio_step and model_agreement.
   * - R16
     - serious
     - Ratio writes of 11 to 15 on consecutive cycles from a lock at N = 10 each kept the code, and N = 15 needs
       more than the clamp allows.
     - A write that arrives inside the mask of an earlier change runs band search.
     - Logic bench case of back-to-back one-step writes.
   * - R17
     - serious
     - N = 10 to 11 with vcap at 1.07 V keeps the code and vc settles at 1.27 V, where the crossover falls to
       about 1.2 MHz for the tens of microseconds that drift tracking needs.
     - The code is kept only where the step lands inside the window, judged by comparators at 0.49 and 0.51 VDD.
       Any other write runs band search.
     - Logic bench cases from both halves of the window; ``model`` rows ratio_step and bandwidth_low.
   * - R18
     - serious
     - The loop run struck before the logic's lock could rise, and judged lock 9 cycles after the last deposit.
     - The deposit comes once the logic's lock output is high, and lock is judged over 20 cycles that begin at
       least 20 cycles after the last deposit.
     - ``loop`` bench at every corner, with the logic in all four runs: each deposit is judged only when the
       logic's lock output is high at the strike (figures lock_at_strike_*), and lock is judged over the final 20
       cycles, at least 20 cycles after the deposit.
   * - R19
     - serious
     - With the logic in the loop no register sequence makes it live within a short run, so lol = 0 would hold by
       construction.
     - A bench-side wrapper loads the logic's state at time zero. The product RTL has no preset mode.
     - ``loop`` bench figure lol_flags, the flags raised in all four runs, each with the logic inside it, held at 0
       by a row of the project's own.
   * - R20
     - minor
     - vtoi's Rv was res_high_po at w = 1 um, a width the kit's generator cannot draw.
     - Rv at one of the kit's widths. Every resistor of the cells is checked.
     - ``tests/test_cells.py``.
   * - S1
     - serious
     - A ratio write during lock starts a 640-cycle band search, but the 128-cycle mask ended during it, so lock
       stayed high over trial codes up to 41 % fast and the open loop then set lol.
     - Lock falls when a search starts, and the mask lasts until 128 cycles after pen rises again.
     - Logic bench cases of a write during lock and during a search.
   * - S2
     - serious
     - One-step writes of 11, 12, 13 and 14 from N = 10 each kept the code and walked vc to the supply.
     - As R16 and R17.
     - Logic bench case of successive one-step writes.
   * - S3
     - serious
     - A clear made from ref lasts half a cycle, so one sign of a steady 5 ns error trips during the clear and is
       lost.
     - slip is sampled on ref's falling edge, and clr's rising edge then starts a clear of about 2 ns that lockwin
       times itself, so both signs trip before the sample and neither is lost.
     - ``lockwin`` bench with early and late errors and the real clear; logic bench loss-of-lock cases.
   * - S4
     - serious
     - The first band-search trial counted before the hold path had settled vc, so at ss a good part could read
       15 % slow and set cal_fail.
     - Band search waits 200 reference cycles after hold. vwin has a settling row, and the model takes the hold
       path's measured source resistance.
     - Row hold_settling at every corner; the model's hold_r_ohm; logic bench cold starts.

Review of the built loop
------------------------

The built design was read in three parts by readers who had no part in it: the cells with the node table of
deposits (with one block run of vtoi at tt), the model with its fit and noise budget (with small runs of the model
against itself and against the worked example of Chapter IX of the dissertation on single-event transients in
phase-locked loops), and the RTL with sequences run on the model at two parameter sets. A clean clone was run through
the whole CI with an empty HOME and each process's CPU time recorded. The revised plan was then read by one more
reader. Findings whose part is not built yet are listed in ``signoff/pending``, under the row that will judge them or
under their number.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 32 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R21
     - serious
     - A deposit on a PFD latch node holds up or dn until the other input's next edge, up to a reference period,
       0.5 to 1.1 pC through the pump.
     - Two PFDs with their own ref buffers and fb voters, each slice gate needing both, and a pair whose states
       differ at ref's falling edge cleared.
     - Row deposit_pfd (pfd bench with pump and filter). Not built.
   * - R22
     - serious
     - 100 fC into vbp moved the output by 3136 ps over 21 cycles, because the amplifier's 2 × 15 µA tails slew vbp
       back slowly.
     - About 1 pF on vbp and vbn and amplifier tails near 60 µA.
     - Row deposit_bias (vtoi bench). Not built.
   * - R23
     - serious
     - 100 fC on the counter's latch node f0_s changed the count, and the output ended 2.1 ns from its twin with
       lock held.
     - Self-correcting TMR counters, each copy with its own clock buffer and output voters.
     - Row deposit_counters (divider bench). Not built.
   * - R24
     - serious
     - At ss, -40 °C and 1.71 V the output buffer stops following the extracted ring at code 0 above 0.62 VDD, and
       nothing runs band search again.
     - A watchdog in the logic, and vtoi's wider pull-down bias with the cause of the twin's time-step failure
       found.
     - Row output_stall_crossed (osc bench) and a logic bench case. Not built.
   * - R25
     - serious
     - A deposit at an off R2 leg's switch node or an off C2 leg's bottom plate reaches the filter almost whole.
     - R2 switches between two halves of their resistor, off C2 plates parked through about 100 kΩ.
     - Row deposit_filter_legs (pump bench). Not built.
   * - R26
     - serious
     - The model fitted R2, C1 and C2 at N = 20 alone, so legs 0, 1 and 3 were never simulated and a wrong leg
       moved no row.
     - The filter is fitted leg by leg, as the pump slice by slice, and the model sums the legs that N selects.
     - ``model`` bench rows over N = 10 to 20, and the fit's check that legs 2 and 4 give the whole filter at
       N = 20 within 1 %; against the impedance fit they differ by 2.65 % at ss, listed in ``signoff/pending``.
   * - R27
     - serious
     - The phase agreement passed C1 doubled or halved, C2 doubled and the pump current off by half, so it could not
       see the filter's zero.
     - vc is compared cycle by cycle as well, as a share of its own peak excursion.
     - Row model_agreement_vc, open (the model started at the twin's preset vc drifts to its own lock), and the
       measure's test with C1 doubled in ``tests/test_measure.py``, a listed miss at 15 %. Chasing the phase
       agreement showed that the pump's gain near lock was 1.4 to 2.7 times R1's, which the model now fits
       (``fit_charge20`` and ``fit_charge10`` in the characterisation). The pump's down switches were then
       widened so that the loop locks off that steep part, at 1.1 to 1.5 times R1's gain, and R2 was sized for it
       (``doc/notes/model-pump-charge.md``); row model_agreement is met at every corner.
   * - R28
     - serious
     - In the model slip was set once per PFD pulse and cleared by every clr, so with the loop 44 % slow lol never
       rose.
     - lockwin keeps slip set while a pulse past its threshold is still high at the clear, and the model does the
       same. The transistor lock window already did so (its latch is set-dominant and its ramp holds for about
       2.5 ns after a pulse), so only the model changed: it carries the ramp with its fitted hold and leaves slip at
       the trip state at the clear (``doc/notes/model-slip-clear.md``).
     - Row slip_span (``lockwin`` bench, up and dn pulses spanning the sample and the clear, every corner), and
       the logic bench's case of a loop 40 % slow and 40 % fast, which must set lol within four samples of the
       first slip.
   * - R29
     - serious
     - No logic bench case pinned the 128-cycle mask.
     - A case that lock rises exactly where the mask and the 32 clean cycles put it.
     - Logic bench. Not built.
   * - R30
     - moderate
     - A code write under override while tracking neither masked the detector nor dropped lock.
     - Such a write restarts the mask and drops lock.
     - Logic bench. Not built.
   * - R31
     - moderate
     - A write of the N in use ran a full band search.
     - It is a no-op while locked and tracking.
     - Logic bench. Not built.
   * - R32
     - minor
     - bad_ratio was not sticky.
     - Sticky until written with 1.
     - Logic bench. Not built.
   * - R33
     - serious
     - The model's deposit expressions were only partly Chapter IX's, added the settling twice and took the whole
       100 fC into vc.
     - Chapter IX's expressions for the charge that reaches vc, and the model's peak displacement held to the
       transistors'.
     - Row deposit_model_agreement (``loop`` bench).
   * - R34
     - minor
     - The noise table called a loop-shaped ring level open loop.
     - The budget prints the ring's level before and after the loop shapes it.
     - ``noise`` bench figures ring_open_loop_1mhz_dbc and ring_in_loop_1mhz_dbc, and ``doc/noise.md``.
   * - R35
     - minor
     - Given a parameter file with a missing name, the model ran on with its design value.
     - Any missing parameter or an empty oscillator table stops the model.
     - ``tests/test_sv_model.py``.
   * - R36
     - serious
     - The sign-off took 64 to 106 minutes on 8 cores, the loop's 142 transistor cycles a corner more than half of
       the CPU.
     - The specification's two runs: a settling run with behavioural oscillator and divider, and transistor runs
       started in lock. The load is held at the core count.
     - CI wall and CPU, and each bench's CPU, in the README.
   * - R37
     - minor
     - The divider is verified at 1.5 GHz, but the extracted ring's clamped maximum at ff and code 0 is about
       1.89 GHz.
     - The divider rated at the clamped maximum, or band search limited to the codes it meets.
     - Divider bench. Not built.
   * - R38
     - serious
     - A 56-cycle settling run leaves several of the last 20 cycles outside ±25 ps at the lowest crossover.
     - The behavioural settling run is cheap, so it runs 100 cycles.
     - Rows lock_typical and lock at every corner.
   * - R39
     - serious
     - With two PFDs ANDed at the gates, a lost edge in one leaves the pair a cycle apart and the loop open.
     - A pair whose states differ at ref's falling edge is cleared.
     - pfd bench case of a dropped fb edge. Not built.
   * - R40
     - serious
     - Shared nets (one fb voter, one ref buffer, one counter clock net) defeat the redundancy.
     - A ref buffer and an fb voter for each PFD, a clock buffer for each counter copy.
     - Rows deposit_pfd and deposit_counters. Not built.
   * - R41
     - serious
     - The plan's CPU budget did not close, and striking every counter latch in its own run would cost 15 to 30
       CPU minutes a corner.
     - The budget is rebuilt from measured times after each build step, and CI strikes one node per latch type
       and copy position in one transient.
     - CI wall and CPU in the README.
   * - R42
     - serious
     - The low-power mode's power row was set at its own budget with the TMR counters undercounted.
     - The row holds 2.0 mW of analog supply power, with 1.2 mW as stretch.
     - Row lp_power. Not built.

Review of the two-run sign-off and the unbalanced pump
------------------------------------------------------

The landed design was read by one reader who had no part in it, with two small charge-sweep decks at the bottom of
the control window, the whole CI on a clean clone with an empty HOME, and loop runs made outside the project.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 32 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R43
     - serious
     - With the down side winning the PFD's reset overlap, the loop locked with up leading and only the up pulse
       moved with the phase, so the gain at lock was the up current (VDD - vc)/R1, largest at the bottom of the
       window where Kv/f is largest too, and there the lock lead slid to about 30 ps, into the overlap's steep part.
       The model took the gain at mid-window. Small-step twins on the transistor loop gave 1.59 to 1.73 times the
       model's current at the window's bottom (tt and ff) and 0.80 to 0.84 times at the top at ss.
     - The down switches are steered off while up is high, so the two switches of a slice never fight. The loop
       locks with fb leading by 127 to 520 ps, dn carries the phase at lock and the gain there is 0.88 to 0.99 times
       vc/R1, whose product with Kv/f spreads about 1.3:1 across the window. R2 is drawn 1.1 times as long
       (151.1 kOhm / N), which a scan of the model with the new gains put about 13 % inside both bandwidth rows.
     - ``make loop-edges`` before and after the change (``doc/loop-edges-before.md``, ``doc/loop-edges.md``); the
       ``model`` rows bandwidth_low, bandwidth_high and phase_margin with the gain from the three-vc sweeps;
       doc/notes/model-pump-charge.md. After the change the model's current lay within 10 % of both twin pairs at
       4 of 8 positions and up to 1.17 times below the twins' at the other four, which stays in
       ``signoff/pending``.
   * - R44
     - moderate
     - The event model added the overlap's extra charge from a table fitted at 0.5 VDD and used it at every vc, and
       the sampled loop took a third quantity, so the model's two halves differed 1.8 to 1.9 times at the bottom of
       the window.
     - The charge per cycle is swept with the PFD driving the pump at 0.40, 0.50 and 0.60 VDD for N = 10 and 20,
       six decks a corner. The event model adds each sweep's extra charge, interpolated in vc and the ratio, and the
       sampled loop takes the same sweeps' gain at their lock leads, interpolated the same way.
     - ``tests/test_sv_model.py``: a gain at lock raised 1.5 times at 0.40 VDD moves bandwidth_high by more than
       10 % and puts the widest loop at the window's bottom; ``tests/test_fit.py`` LockCurrent.
   * - R45
     - moderate
     - The gain at lock was a chord between sparse leads (none between 100 and 300 ps), read up to 46 ps from where
       the loop holds.
     - The leads are 30 to 50 ps apart from -500 to -20 ps, where the steered pump locks, and the slope is a line
       fitted over 30 ps either side of the zero crossing (the three nearest leads where fewer lie within).
     - ``tests/test_fit.py``: a curve whose slope halves between grid points beside the crossing gives the slope on
       the crossing's side, and the same curve read at sparse leads does not; a curve steep near its crossing gives
       the steep slope.
   * - R46
     - serious
     - The agreement rows compared the model started at the twin's preset vc, a few mV from its own lock, so it ran
       0.02 to 0.22 % fast and added a phase ramp to the step, and the share was taken of the first error, which
       holds the static lead too. The twin did not start in equilibrium either: vc rose by 19 to 24 mV within the
       first nanosecond and came back over about 10 ns.
     - The model starts at its own lock voltage with the twin's first error. Each phase record is taken from its
       own last cycle as a share of its own step, and vcap, read 0.9 of a period after each reference edge, as its
       excursion from the voltage its side started at per unit of its step. The static-lead difference against the
       settling run is printed as ``model_static_lead_error_ps``. Every transistor run starts in lock: the PFD's
       flip-flops are preset to reset with no reference edge at time zero, the logic's high lines are held at
       their preset from the operating point and handed to the logic at 1 ns, the comparators' inputs on vcap are
       preset to their locked offsets from a run of the window and comparators beside the free run, and the filter
       starts higher by the charge those inputs draw before the first edge (doc/notes/loop-twin-start.md).
     - ``tests/test_measure.py``: C1 halved and doubled each exceed 20 % on the vcap measure, a model started
       3 mV above or below its lock exceeds 5 % on phase, a different static lead and a larger step do not count,
       and a step the other way fails; the test that once listed a doubled C1 as a miss passes.
       ``make zero-step`` (``doc/zero-step.md``): within 0.5 and 0.4 ps at ss and ff, 2.4 ps at tt against 2 ps,
       where single feedback edges move with the solver's 25 ps time grid (best 2.2 ps in three attempts, open in
       ``signoff/pending``); rows model_agreement and model_agreement_vc; the like-for-like table of
       ``make loop-edges``.
   * - R47
     - serious
     - The model, noise and loop benches shared their characterisation decks through a cache, and a planted fault's
       copy reused decks from the unpatched run.
     - The cache is removed, and every bench runs the block simulations it reads. The CPU is paid for by running the
       crossed lock-window rows at the two crossings where the threshold once left its limit (the rest in
       ``make crossings``) and by a 10 ps step limit in the charge decks.
     - CI wall and CPU from a clean clone in the README; doc/notes/bench-cache.md.
   * - R48
     - serious
     - The settling run's phase jumped by up to 4 ps from one reference cycle to the next in lock, 7.2 ps peak to
       peak over the final 20 cycles at tt, and held only 19 of 20 cycles in a run at N = 10.
     - The jumps came from where the 400 ps time points fell around the feedback edge and the pump pulse, not from
       d_osc's phase, which a trapezoidal integration of the recorded vc matched within 0.1 ps a cycle. The run
       takes 200 ps steps, and the loop bench prints the spread of its final 20 cycles (``settle_spread_ps``).
       Near lock the phase also stuck and slipped by 25 to 35 ps, at every step, as the charge of the transistor
       PFD and pump moved with where the time points fell; the run takes a truncation tolerance of 2, which
       removes the slip. From its 2 ns start the phase settles with the filter zero's time, so the run takes
       150 cycles, not 100. The settling deck takes the ratio, with the logic preset to it, for the low-power
       mode's N = 10.
     - ``tests/test_settle_spread.py``, ``tests/test_settle_deck.py`` (the step, the tolerance and the ratio);
       ``settle_spread_ps`` at every corner; doc/notes/loop-settle-step.md, with runs at N = 10 outside the
       sign-off.
   * - R49
     - serious
     - The bandwidth rows were decided where no transistor run had looked. The model's loop sweep put every least
       crossover at N = 18 to 20 at the window's bottom and every greatest bandwidth at N = 10 at its top, while
       ``make loop-edges`` ran N = 20 at 0.42, 0.50 and 0.58 VDD only. Small-step twins there gave a least
       crossover of 1.49 to 1.62 MHz at ss (model 1.692) and a greatest closed-loop bandwidth of 4.44 to 4.74 MHz
       (model 4.365), so the loop gain spread about 3:1 against the 2.7:1 that keeps 10 % inside both rows.
     - vtoi's linear range widened (degenerated input pairs on saturated tails, folded onto a current-mirror
       output, with a clamp pair of its own), so that Kv at 0.40 VDD is within 10 % of Kv at 0.45 VDD at every
       corner (doc/notes/vtoi-linear-range.md). The loop is not re-centred: R2 and the pump stay, because a lower
       gain would push the model's ratio step at ss (1.97 µs) over its 2 µs row.
     - ``make loop-edges`` in its deciding-case mode (``--positions crossover bandwidth``) at each corner's cases
       from the model's loop run, with pairs that repeat within 5 % (doc/loop-edges.md); ``tests/test_loop_edges.py``;
       rows bandwidth_low and bandwidth_high.
   * - R50
     - serious
     - The model's Kv was the chord of its table, whose vc grid was 0.30 to 0.70 VDD in 0.1 VDD steps, so at
       0.40 VDD it took the 0.40 to 0.50 chord, 1.22 times the ring's local slope (ss, N = 18, code 2: 529 against
       441 MHz/V). With the ring's slope the least crossover was 1.43 MHz at ss, under the row.
     - The table is dense at the window's edges (0.30, 0.38, 0.40, 0.42, 0.45, 0.50, 0.55, 0.58, 0.60, 0.62 and
       0.70 VDD) and the model puts a monotone cubic through each code's column, whose derivative is Kv. The
       Python side (fit, noise_budget, the loop bench's lock vc) reads the same cubic (doc/notes/model-kv-slope.md).
     - Row model_kv_agreement; ``tests/test_fit.py`` and ``tests/test_sv_model.py``: on a curved tuning line the
       model's Kv lies within 1 % of the derivative where the new table's chord misses by 3.5 to 6.6 % and the old
       table's by up to 32 %, and the Kv check's known answer, factor of 2, sign, both orders and garbled input.
   * - R51
     - serious
     - The like-for-like agreement passed a model that locked on the wrong side, and pump_lock_a, the sampled loop's
       gain that alone decides the bandwidth rows, was read by no agreement row, so a gain table twice too large
       moved bandwidth_high and nothing else.
     - The event model's own small step at the deciding cases (a pair 60 ps apart about its own lock lead, fitted
       by the sampled loop) is held to pump_lock_a, and the model's static lead to the settling run's, read only
       once the model's phase has settled (doc/notes/model-gain-consistency.md).
     - Rows model_gain_consistency and model_static_lead; ``tests/test_gain_consistency.py`` (a doubled gain table
       moves the figure from 8.7 to 48.6 % on the fitted ss parameters, a swapped pair fails);
       ``tests/test_measure.py`` StaticLead (the sign, a drifting or ringing model and a garbled record fail).
