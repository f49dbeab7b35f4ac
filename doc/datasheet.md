# Gorset datasheet

Gorset is a radiation-tolerant integer-N charge-pump PLL for SKY130. It multiplies a 50 MHz reference by N = 2P + S
(10 to 20) and gives 0.5 to 1.0 GHz in 50 MHz steps on one output that drives 100 fF. It is meant as the per-tile
clock of a many-core processor whose voltage and frequency scaling changes the ratio while the tile runs. The supply
is 1.8 V ± 5 % and the temperature range is -40 to 125 °C.

The pump and loop filter are the single-event-hardened, voltage-based pair from the dissertation on single-event
transients in phase-locked loops (Chapter II, "The Charge Pump and Loop Filter", and Chapter V). The pump has no
current source. Transmission gates connect a small switch node to vdd or vss, and a series resistor R1 keeps that node
away from the control voltage vc. A particle strike on the switch node is clamped by the node's own junctions, and
only the charge that flows through R1 meanwhile reaches the filter. The oscillator is a three-stage current-starved
ring with an 8-bit capacitor bank, so that each code covers a narrow slice of the band and the oscillator gain stays
low. A TSPC ÷2/3 prescaler and transistor program and swallow counters close the loop. Window comparators watch the
filter, and SystemVerilog logic at the reference rate runs band search, ratio changes, lock detection and drift
tracking.

Gorset is delivered as two parts that the integrator connects: the analog top `gorset_analog` (SPICE, with the ring
drawn in Magic) and the logic `gorset_ctrl` (SystemVerilog). The tile sees the reference, the output, the register
port and the lock flags. Everything else runs between the two parts.

## Ports

The analog top, `gorset_analog`. Directions are seen from the analog top.

| Name | Direction | Domain | Description |
|---|---|---|---|
| vdd, vss | supply | analog | 1.8 V ± 5 % |
| ref | in | digital, reference | 50 MHz reference. It clocks the PFD, the four comparators and the lock window, and it also goes to the logic's `clk`. |
| clk_out | out | digital, output clock | 0.5 to 1.0 GHz, built for a 100 fF load |
| fb | out | digital, fb | Divider output, to the logic's `fb` |
| vc | inout | analog | Control voltage, where the R1 slices, R2 and C2 meet, and the input of the voltage-to-current stage. Observation only, leave unconnected. |
| vcap | inout | analog | C1 node of the filter, which the comparators and the hold divider see. Observation only, leave unconnected. |
| sw4 | inout | analog | Switch node of the largest pump slice, where the benches inject their deposits. Leave unconnected. |
| slip | out | digital, reference (falling edge) | Lock window: set when an up or dn pulse exceeds about 3 ns of phase error |
| vhigh, vlow | out | digital, reference (falling edge) | Window comparators: vcap above 0.60 VDD, vcap below 0.40 VDD |
| vmid_high, vmid_low | out | digital, reference (falling edge) | Step comparators: vcap above 0.51 VDD, vcap below 0.49 VDD |
| en | in | digital, reference | Enables the bias cell and the voltage-to-current stage, and so the ring |
| pen | in | digital, reference | Pump enable. Low holds every switch of every slice off, which opens the loop. |
| hold | in | digital, reference | Connects the hold divider, which charges vcap to 0.50 VDD during band search |
| clr | in | digital, reference | Clears slip. The lock window times the clear itself from clr's rising edge. |
| icp[4:0] | in | digital, reference | Pump slice code and R2 and C2 leg code, equal to N |
| cth[9:0] | in | digital, reference | C1 thermometer, units 0 to N - 11 on |
| code[7:0] | in | digital, reference | Bank code of the ring, 0 fastest and 255 slowest |
| p[3:0], s | in | digital, reference (falling edge) | Program count P and swallow bit S of the divider |

The logic, `gorset_ctrl`. Directions are seen from the logic.

| Name | Direction | Domain | Description |
|---|---|---|---|
| clk | in | reference | The reference clock (connect to the analog top's `ref`) |
| rst_n | in | asynchronous | Reset, active low. It is asserted asynchronously and released on the second rising edge of clk. |
| reg_addr[2:0] | in | reference | Register address |
| reg_wdata[7:0] | in | reference | Write data |
| reg_we | in | reference | Write enable, sampled on the rising edge of clk |
| reg_rdata[7:0] | out | reference | Read data of the addressed register, combinational from reg_addr |
| fb | in | fb | Divider output, counted in its own domain and carried to clk in Gray code |
| slip | in | reference (falling edge) | From the lock window, sampled on the falling edge of clk |
| vc_high, vc_low, vc_mid_high, vc_mid_low | in | reference | From the comparators (`vhigh`, `vlow`, `vmid_high`, `vmid_low`) |
| clr | out | reference | High from each falling edge of clk to the next rising edge |
| code[7:0], icp[4:0], cth[9:0], p[3:0], s, pen, hold, en | out | reference | To the like-named inputs of the analog top. icp, cth, p and s change on the falling edge of clk. |
| lock | out | reference | Lock status |
| lol | out | reference | Sticky loss-of-lock flag |

## Registers

The register port writes on the rising edge of the reference while reg_we is high. Addresses 5 to 7 read as zero.

| Address | Field | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 RATIO | N | 4:0 | 10 | Feedback ratio, 10 to 20. A write of any other value is refused, leaves N alone and sets bad_ratio. With the logic enabled, an accepted write starts a ratio change (see below). Bits 7:5 read as zero. |
| 1 CTRL | enable | 0 | 0 | Turns the analog blocks on (en) and runs the sequencer. Writing 1 while it is 0 starts a band search. Writing 0 opens the loop, drops lock and stops the ring. |
| 1 CTRL | search | 1 | 0 | Write 1, together with enable, to start a band search while enabled. Reads as zero. |
| 1 CTRL | drift | 2 | 0 | Enables drift tracking |
| 1 CTRL | override | 3 | 0 | Takes the bank code from the CODE register and skips the search and drift tracking |
| 2 CODE | code | 7:0 | 128 | Bank code in use. A write takes effect only while override is set. |
| 3 ICP | icp | 4:0 | 10 | Pump slice code, set to N by the logic. Read only. |
| 4 STATUS | lock | 0 | 0 | Lock detector output, the same as the lock port |
| 4 STATUS | lol | 1 | 0 | Sticky loss of lock, the same as the lol port. Write 1 to clear. |
| 4 STATUS | cal_done | 2 | 0 | The last band search has finished |
| 4 STATUS | cal_fail | 3 | 0 | The last band search ended more than 3 fb edges in 64 away from the target, and the best trial code was kept |
| 4 STATUS | bad_ratio | 4 | 0 | A RATIO write was refused. Write 1 to clear, or write a valid ratio. |
| 4 STATUS | vc_high | 5 | live | Window comparator, vcap above 0.60 VDD |
| 4 STATUS | vc_low | 6 | live | Window comparator, vcap below 0.40 VDD |
| 4 STATUS | code_limit | 7 | 0 | Drift tracking asked for a step past code 0 or 255 |

## Operation

### Reset and start-up

Hold rst_n low with the reference running, then release it. After reset the logic is disabled, en is low, and the
bias, the voltage-to-current stage and the ring are off. N is 10 and the bank code is 128.

A typical start for 1.0 GHz writes RATIO = 20, then CTRL = 0x05 (enable and drift tracking). The RATIO write only
stores N while the logic is disabled. The CTRL write raises en and starts the first band search.

### Band search

Band search opens the loop with pen low and drops lock at once, so the tile never sees lock over a trial code. The
filter takes the slices of the new N, and the hold divider charges vcap to 0.50 VDD. The first trial starts after 200
reference cycles, which covers the hold path's settling at ss. The code is then found by binary search over its 8
bits, from the most significant bit down, starting at code 128 so that no trial drives the divider past its rating.
Each trial waits 16 cycles and then counts fb edges over 64 reference cycles against a target of 64. A count above 64
means the trial code runs fast, so its bit stays set to add capacitance. A ninth count checks the result. If it is
more than 3 edges away from the target, cal_fail is set and the best trial code is used instead.

In the RTL, the loop closes (pen high) 922 reference cycles after the write, 18.4 µs. cal_done is then set, and lock
can rise 160 cycles later at the earliest (the 128-cycle mask and 32 clean cycles), about 21.6 µs after the write.

### Ratio changes

A RATIO write during lock keeps the bank code only for a one-step change that will land inside the control window: the
loop is locked, no earlier change is still masked, and vcap sits on the side of the window that the step moves away
from. An up-step keeps the code only with vcap below 0.49 VDD and a down-step only with vcap above 0.51 VDD, which the
step comparators judge. The new P, S and slice codes are applied on the falling edge of the reference, in the middle
of a divider cycle, so the counters never load a value that is changing. The model settles such a step to 0.1 % of
frequency within 1.93 µs over the corners (results below).

Any other write runs a full band search. A string of one-step writes therefore can never walk vc out of its window on
one code, because every write that arrives inside the mask of an earlier change is treated as a new search.

### Lock and loss of lock

The lock window sets slip when an up or dn pulse is longer than 3 ns of phase error plus the PFD's reset width. Its
threshold is a capacitor ratio times the reference period, so it does not move with process, supply or temperature
(3.07 to 3.26 ns over the corners and crossings). The logic samples slip on each falling edge of the reference and
then raises clr, and the lock window clears slip with a pulse that it times itself. A pulse that is still past the
threshold at the clear keeps slip set, so a loop running far off frequency sets slip in every sample and lol after
four.

Lock rises after 32 clean samples in a row. Slip in four consecutive samples drops lock and sets lol, which stays set
until STATUS is written with bit 1 set. The lock detector and drift tracking are masked from a ratio write until 128
cycles after pen rises again, so an ordinary ratio change or band search never sets lol.

For example, the settling run of the loop bench starts the loop at N = 20 with the reference 2 ns ahead of fb and the
lock detector cleared, with the oscillator and divider behavioural and every other block on transistors. The phase
error is inside the window from the first cycle, and lock rises at cycle 32 at every corner. The error passes zero in about
six cycles, overshoots to about -420 ps and then settles over the next microsecond or so to the pump's lock lead,
fb 250 ps ahead at tt, where dn's longer pulse balances up's lone run through the reset overlap.

![Lock transient](lock-transient.png)

*Settling run of the loop bench at tt, behavioural oscillator and divider fitted at the corner, the rest transistors
(loop bench of the clean-clone CI run of bfcc5be, 2026-12-23, 150 cycles, 200 ps step limit, truncation tolerance 2, `scripts/lock_plot.py`): the phase error of fb against ref at each
reference edge, vc, and the logic's lock and lol outputs.*

### Drift tracking

Drift tracking follows slow temperature and supply changes by moving the bank code, so that vc stays inside its window
at 0.40 to 0.60 VDD. It starts after the first lock once CTRL.drift is set, and it pauses during the mask and while
override is set. When vhigh or vlow has held for 8 consecutive cycles, the code steps by one (vc high means the code
is too slow, so the code goes down) and tracking then waits 64 cycles before it may step again. One code moves the
frequency by at most 1.105 % on the extracted ring (vco bench at ff). At code 0 or 255 the code stays where it is and
code_limit is set.

### Pump current and filter against N

Pump current follows N, which the RATIO register sets. The pump has five binary slices (weights 1, 2, 4, 8 and 16),
each with its own switch node and its own R1 of 260 kΩ divided by its weight, and the slice code icp equals N. The
slices in use therefore give R1 = 260 kΩ / N, and the pump's gain at lock, about vc / R1, grows with N. At N = 20
(icp = 10100) slices 16 and 4 are on, R1 is 13 kΩ, and the pump bench measured 68.4 µA up and 72.1 µA down at tt (run of 1c8caaf) with
vc at 0.9 V. At N = 10 slices 8 and 2 give 26 kΩ and half that current.

Because the bank changes capacitance, the oscillator gain is close to proportional to frequency, and a pump scaled
with N alone would double the bandwidth from N = 10 to N = 20. The filter is therefore scaled from the same codes: R2
= 151.1 kΩ / N in binary legs, C1 = N × 3.6 pF (10 fixed units and N - 10 thermometer units), and C2 about C1 / 83.
The crossover, the damping and the recovery from a deposit then depend on the ratio only through the pump's gain at
lock.

The PFD's up and dn overlap for its reset time at the end of every pulse pair. If both switches of a slice were on
then, they would fight over its node, and within about 100 ps of zero lead the charge per cycle would rise up to
twice as fast as R1 gives. The pump therefore steers each slice's down switch off while up is high, so up runs
alone for the overlap and dn runs alone from the fb edge to the ref edge. The loop locks with fb leading by the lead
at which dn's charge cancels up's, lead × vc = overlap × (VDD - vc), measured at 127 to 520 ps over the window, both
ratios and the three corners, and only the dn pulse moves with the phase. The gain at lock is 0.88 to 0.99 times
vc / R1, which falls where the oscillator's Kv/f rises (`doc/notes/model-pump-charge.md`). The static phase error is
this lead and binds nothing. An idle C1 unit stays on vcap with its bottom plate held at vss through 1 MΩ,
so it is already charged to vcap when it is switched in, and a ratio change dumps no charge.

### Code override

With CTRL.override set, a band search is replaced by the 200-cycle hold, after which the loop closes on the code
written to CODE. Drift tracking is off in this mode.

## Results

Every figure below comes from one sign-off run, `.ci/run` on a clean clone of commit bfcc5be (2026-12-23), at tt
(1.8 V, 25 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C), the rows of both
configurations included, except the lock window's twelve crossings, which come from `make crossings`. Every built
binding row was met, and the chip's sign-off ended SIGNOFF OPEN, since the rows not built yet stand open in
`signoff/pending`.
"Extracted ring" means that the ring with its bank was drawn, extracted (capacitance only) and simulated with every
other block on its schematic. "Schematic" means the blocks' schematics with junction areas and estimated wire loads.
"Model" means the real-number model, whose parameters the model bench fits at each corner from block simulations,
the extracted ring among them. The loop rows name their run: the settling run has a behavioural oscillator and
divider fitted at the corner and every other block on transistors, and the twin and the struck runs are the whole
loop on transistors, each with the logic running inside it through ngspice's d_cosim.

| Figure | Bench, run, source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Highest frequency in the window, GHz | vco, extracted ring | at least 1.0 | 1.398 | 1.111 | 1.746 |
| Lowest frequency in the window, GHz | vco, extracted ring | at most 0.5 | 0.319 | 0.260 | 0.383 |
| Least overlap of adjacent codes, % | vco, extracted ring | at least 10 | 19.2 | 20.4 | 18.8 |
| Largest one-code step, % | vco, extracted ring | at most 2 | 1.020 | 0.991 | 1.099 |
| Largest one-code step with mismatch, 8 samples, % | bank, extracted ring | at most 2 | 1.039 |  |   |
| Largest one-code step over all 256 codes at mid-window, % | ring (`signoff/ring.toml`), extracted ring | at most 2 | 1.000 | 1.152 | 1.085 |
| Reference spur, dBc | model, from the pump's ripple at the lock lead and the extracted ring's gain | at most -32 | -52.4 | -50.2 | -56.7 |
| Least sampled crossover, MHz | model, with the pump's gain at lock | at least 1.5 | 1.788 | 1.692 | 1.916 |
| Greatest sampled closed-loop bandwidth, MHz | model, with the pump's gain at lock | at most 5 | 4.044 | 4.365 | 3.811 |
| Least phase margin, degrees | model, with the pump's gain at lock | at least 55 | 71.8 | 70.9 | 71.3 |
| Settling after a one-step ratio change, µs | model | at most 2 | 1.550 | 1.930 | 1.169 |
| Loss-of-lock flags through the temperature ramp | model with the logic | 0 | 0 | 0 | 0 |
| Cycles held in lock of the final 20 | loop, settling run | at least 20 | 20 | 20 | 20 |
| Cycles of the first ten whose output edges do not number 20 | loop, twin, extracted ring | 0 | 0 | 0 | 0 |
| Sign of vc's correction of a 500 ps lead | loop, twin, extracted ring | +1 | 1 | 1 | 1 |
| Phase displacement from 100 fC, ps | loop, struck run, extracted ring | under 1000 | 168.5 | 159.9 | 167.4 |
| Recovery from 100 fC to 5 % of peak, cycles | loop, struck run, extracted ring | at most 20 | 10 | 11 | 12 |
| Recovery from 200 fC, cycles (stretch; peak 204.5 ps) | loop, 200 fC run at tt, extracted ring | at most 20 | 10 | not run | not run |
| Power at 1.0 GHz, mW | loop, twin, extracted ring | at most 9 at tt | 3.53 | 2.85 | 4.43 |
| Model against the twin's phase, like for like, % of the step | loop | at most 20 | 2.7 | 1.2 | 4.9 |
| Model against the twin's vcap, like for like, % of its peak | loop | at most 20 | 13.9 | 7.7 | 18.1 |
| Model's deposit peak against the 100 fC run's, % | loop | at most 20 | 1.6 | 2.1 | 4.8 |
| Loss-of-lock flags in the loop runs | loop, logic through d_cosim | 0 | 0 | 0 | 0 |
| Static phase error, ps, untrimmed, negative with fb ahead | loop, settling run | none | -248.4 | -344.2 | -206.4 |
| Pump current's departure from N/20 of its N = 20 value at N = 10 and 15, % | pump_dc, schematic | at most 5 | 0.29 | 0.16 | 0.39 |
| Lock window threshold over the corners and twelve crossings (two of them in CI), ns | lockwin, schematic | 2.7 to 3.7 | 3.07 to 3.26 | | |
| Failed checks of the logic bench | logic, Icarus around the model | 0 | 0 | | |
| Outputs unknown after reset | logic, Icarus | 0 | 0 | | |
| Integrated jitter at 1.0 GHz, 10 kHz to 25 MHz, ps rms | noise, an estimate from simulated sensitivities and device noise | at most 15 | 9.29 | | |
| Routing, antenna and unrouted-net violations of the logic | flow, routed layout | 0 | 0 | | |
| Worst setup / hold slack, slow corner (ss, 100 °C, 1.60 V), ns | flow, 5 % derate | at least 0 | 0.309 / 0.594 | | |
| Worst setup / hold slack, fast corner (ff, -40 °C, 1.95 V), ns | flow, 5 % derate | at least 0 | 2.885 / 0.146 | | |

The run of `signoff/ring.toml` in the same CI run also found no DRC error (the kit's KLayout deck and Magic's full
rules) and an LVS match against `cells/ring.sp` on the drawn ring, and ended in SIGNOFF PASS. The rows of
`signoff/gorset.toml` that are still open, among them every row of the hardening beyond the pump and of the low-power mode, are listed in `signoff/pending`.

The hardened pump was benched beside a plain current-steering pump of equal current, both with the loop filter at N =
20 and vc = 0.9 V (pump bench, schematic), with the hardened pump's fb 230 ps before ref, about its lock lead at tt, and the
currents of both swept with vc forced in the pump_dc bench. A 100 fC double-exponential deposit (10 ps rise, 100 ps
fall) goes into the switch node of the hardened pump's largest slice and into the plain pump's output.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Hardened up / down current, µA (pump_dc) | 50 to 95 / 55 to 90 | 68.4 / 72.1 | 52.7 / 61.6 | 87.6 / 84.2 |
| Charge reaching vc from the slice's switch node, fC (into / out of the node) | at most 80 | 45.1 / 43.2 | 37.8 / 39.1 | 51.4 / 46.1 |
| Plain pump: charge reaching vc from its output node, fC (into / out of) | printed | 99.4 / 99.4 | 99.2 / 99.2 | 99.5 / 99.6 |
| Charge reaching vcap from the hold divider's pmos node, fC (into / out of) | at most 80 | 53.8 / 53.0 | 46.7 / 48.9 | 59.8 / 55.7 |
| Charge reaching vcap from the hold divider's nmos node, fC (into / out of) | at most 80 | 54.4 / 49.0 | 47.1 / 45.4 | 60.5 / 51.5 |
| Charge reaching the filter from an off R2 leg's switch node, fC (stretch) | printed | 97.7 | 83.9 | 98.3 |
| Charge reaching the filter from an off C2 leg's bottom plate, fC (stretch) | printed | 92.9 | 93.9 | 91.5 |
| Plain pump's up against down current, % (pump_dc) | within ±5 | 0.045 | 0.646 | -0.207 |

The hardened pump lets 38 to 51 fC of a 100 fC deposit through to the filter, because the junctions of the small
switch node clamp it, where the plain pump passes all of it.

![Phase noise by source](phase-noise.png)

*Phase noise at the output by source at tt (noise bench run of 1c8caaf, `signoff sim`, 2026-12-22, `scripts/phase_noise.py`), an
estimate from simulated sensitivities and device noise, not a simulated spectrum. The budget is in `doc/noise.md`,
and the deposits into every node class of the loop are in `doc/strikes.md`.*

## What changed from the 130 nm design

The technique comes from 130 nm bulk CMOS at 1.2 V (the dissertation, Chapter V, "PLL Circuit Description" and "Charge
Pump Designs", and Table IX-1 in Chapter IX), where both loops ran in unity gain around 200 MHz and the voltage-based
pump was one pair of transmission gates switching the filter input between the rails, with R1 in the filter isolating
that node from the VCO's control voltage. Carrying it to SKY130 and to this product changed the following.

**Passives from the kit.** R1 and R2 are the kit's res_high_po at 0.35 µm, and C1 and C2 are cap_mim_m3_1. The kit
draws res_high_po only in five widths, so every resistor has one of them, and each R1 and R2 leg is shortened by the
resistance of its switch so that the leg keeps its weight. C1 is made of 3.6 pF units, 42.24 µm squares.

**1.8 V supply.** The kit's core devices run at 1.8 V, against 1.2 V in the 130 nm work. A voltage-based pump's gain
follows the supply, and its current follows the control voltage and the filter's resistance (the dissertation, Chapter
II, "The Charge Pump and Loop Filter", and Chapter V, "Charge Pump Designs"). We therefore keep vc inside a window of
0.40 to 0.60 VDD, and the voltage-to-current stage sets the oscillator's gain over frequency by a resistor ratio. The
bandwidth then rests on ratios of matched resistors, R2/R1 among them, rather than on absolute R or C. Over the
corners the model's least sampled crossover is 1.891 MHz and its greatest closed-loop bandwidth 4.478 MHz.

**R1 in slices in proportion to N.** The 130 nm loops had a fixed R1 and N = 1. Here N runs from 10 to 20, and the
pump current must follow N, so R1 is split into five binary slices, each with its own switch node. The switches are
kept narrow, their resistance 3 to 7 % of the slice's R1, so that every switch node stays small. R2, C1 and C2 are
scaled with N from the same register, so the loop's response to a deposit does not depend on the ratio. The
dissertation's principles for transient reduction (Chapter IX, "Principles for Transient Reduction") ask for a low
natural frequency, a low VCO gain, a small pump current and a large C1. The bandwidth here is fixed near 3 MHz by the
specification. The bank serves the second principle, since a narrow tuning range for each code keeps the oscillator's
gain low while the codes together cover the band.

**Switch drive.** In the dissertation's pump each pair of transmission gates is driven through inverters and a
transmission-gate delay cell so that the nMOS and pMOS turn on together (Chapter II, "The Charge Pump and Loop
Filter"). Here every switch gate is driven by one NAND or NOR gate from the PFD's up, dn and their complements,
combined with the slice's enable, so the four gates of a slice move together and a slice that is off, or a pump with
pen low, holds all four gates off. Band search needs that open loop.

**Window comparators and the hold path.** The 130 nm loops had no band search. Here a hold divider charges the filter
to mid-supply during the search, and four clocked comparators watch vcap through their own RC filters. The hold
divider reaches vcap through 16 kΩ legs of res_high_po, so its switch nodes are isolated as the pump's are, and
nothing with a wide junction sits on vc. The R2 and C2 legs that are switched off at a given N are not isolated in
that way, and a deposit there reaches the filter almost whole (90.3 to 98.9 fC of 100 fC over the corners).

**The ring, its extraction and the wider bank.** The dissertation's VCO is a current-starved ring with an input bias
stage (Chapter II, "The Voltage-Controlled Oscillator"). Ours has three stages in nfet_01v8_lvt and pfet_01v8 with
current sources at twice minimum length, a voltage-to-current stage whose current is clamped above the window so that
a start-up overshoot stays within the divider's rating, and an 8-bit binary bank on every stage node. The bank was
first planned with 7 bits, 2.9:1 in capacitance, which could not cover 0.5 to 1.0 GHz at both ss and ff once
extraction slowed the ring, so it became 8 bits at 4.8:1, 5.6:1 with the control window (Design review, R1). The drawn
and extracted ring keeps only about half of its schematic speed at the top of its range (0.53, 0.54 and 0.51 of the
schematic at tt, ss and ff) and nine tenths at the bottom, where the bank dominates. These figures come from
`scripts/tuning.py`, run by `make plots` at commit 5d48a80 on the extracted ring and with `--schematic` on
`cells/ring.sp`. The wider bank still covers the band at every corner, with 1.112 GHz at the top at ss and 0.383 GHz
at the bottom at ff (vco bench, extracted ring).

![Tuning curves of the extracted ring](ring-tuning.png)

*Frequency against vc for codes 0 to 255 at tt, ss and ff, extracted ring with the loop's bias, buffer and prescaler
load (`scripts/tuning.py`, `make plots` at commit 5d48a80).*

**Lock criteria.** The 130 nm experiments counted a loss of lock when the phase error exceeded 2.5 ns for at least 6
cycles in a window of 160 (Chapter V, "TPA-induced SEU Mapping"). Gorset flags loss of lock when the phase error
exceeds 3 ns in four consecutive cycles, as the specification asks, with the threshold referred to the reference
period.

**Deposits.** The benches use the dissertation's double-exponential deposit (Chapter IV, "Single-Event Transients")
with a 10 ps rise and a 100 ps fall, at 100 fC for the binding rows and 200 fC as a stretch row, into the switch node
of the largest pump slice at N = 20.

## Integration

**Supply.** One 1.8 V ± 5 % supply feeds every analog block. The sign-off corners reach both ends of the temperature
range, -40 °C at ff and 125 °C at ss.

**Reference.** ref must be a continuous 50 MHz clock with a duty cycle near 50 %. The comparators evaluate while ref
is low, the lock window's servo runs on ref's high phase, its threshold scales with the reference period, and the
logic's reset release needs two rising edges. The loop bench drives ref through 200 Ω with 50 ps edges and a 10 ns
high time, and a source of that strength or stronger is assumed.

**Output load.** clk_out was designed and benched for 100 fF. A heavier load needs its own buffer, placed after
clk_out.

**Placement of the drawn ring.** The ring with its bank and drivers is drawn by `layout/ring.tcl` and measures 90.5 ×
28.4 µm (2568 µm²) inside its guard ring. Its three stage nodes run as metal 3 tracks 44 µm long and 0.88 µm apart,
and the bit lines run in metal 1. The extracted netlist holds only the ring's own wiring, so no other route should
cross the ring, least of all in metal 3 over the node tracks, because added capacitance there lowers every code's
frequency below the figures above. The other blocks are still schematics, simulated with estimated wire loads in each
cell and between the cells (for example 4 fF on up, dn and fb and 10 fF on vc between the cells), and their layout
must stay within those loads. vc, vcap and sw4 must stay unconnected, and digital routes should be kept away from vc,
vcap and the pump.

**Not yet hardened.** The hardening covers the switch nodes of the pump and of the hold divider, whose deposits reach
the filter only through R1 or the 16 kΩ legs. The counters, the lock detector and the rest of the logic have no
protection against upsets, and the specification leaves their hardening, with a 0.5 GHz low-power mode, to later work.
The ring carries no hardening of its own, although the 130 nm experiments found the VCO the most sensitive block once
the pump was hardened (Chapter V, "Conclusion"). The off R2 and C2 legs are not isolated, as shown above.

**Known limits.** At ss and -40 °C, a crossing of the specification's ranges rather than a sign-off corner, the output
buffer stops following the extracted ring at the fastest codes. With low resistors and capacitors it also stops inside
the control window, at code 0 from mid-window, which the window comparators do not prevent. The constant-gm bias gives
13.4 to 30.5 µA at the crossings of process, temperature and passives, outside its own rows of 15 to 25 µA, while the
blocks that mirror it meet their rows there (`doc/crossings.md`).

![The ring with its bank, drawn in Magic](ring-layout.png)

*The ring with its bank and drivers as drawn by `layout/ring.tcl`, 90.5 × 28.4 µm inside its guard ring.*
