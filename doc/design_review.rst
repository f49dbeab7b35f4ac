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
     - ``vco`` bench rows range_top, range_bottom, code_overlap and code_step at every corner, on the schematic
       now and on the extracted ring once it is drawn.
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
