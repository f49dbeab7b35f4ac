# Noise and jitter

The integrated jitter at 1.0 GHz (N = 20, 10 kHz to 25 MHz) is an estimate from simulated sensitivities and device
noise. ngspice has no periodic noise analysis and its devices are silent in a transient, so no figure here is the
random jitter of a noiseless run. The noise budget (`model/noise_budget.py`) runs in the noise bench at tt, a bench of
its own, after a characterisation at the corner's own temperature and the model's loop sweep, and prints `jitter_rms_ps` with one figure for each source. Each source's single-sideband
phase noise L(f) is written to `noise_budget.csv` in the bench's run folder, and `make plots` draws it (below).

## How each source is found

**Ring.** One transient of the extracted ring with its bias, vtoi, output buffer and prescaler load (the preset search's
oscillator deck) runs at the loop's code and vc = 0.5 VDD, with trap integration and 5 ps steps, which is 200 a cycle.
The code is the one that the fitted oscillator table puts nearest 1.0 GHz at mid-window. After six quiet cycles, 1 fC
kicks land at 15 evenly spaced phases of the cycle on each of the three stage outputs (out, outb and mid), three
cycles apart, and four of them are repeated at 2 fC. A single period and one phase offset for every interval between
kicks are fitted to the rising edges of out, leaving out the 1.5 cycles after each kick, so each kick's phase shift is
read from edges after the ring has settled. An earlier edge reads as a phase advance. This gives the impulse
sensitivity of each node in rad/C, and its usual normalised form Γ(x) with q_max = C·VDD, where C is the node
capacitance that the kicks themselves show.

The ring's devices are then held at 16 bias points of a quiet cycle: the three stage nodes are forced to their
voltages at that phase and vbp and vbn to their mean. A `.noise` of the current into each stage node, with ngspice's
default sparse solver, gives every device's flicker and thermal density at that phase. Thermal noise adds as the cycle
mean of γ²·S, and each device's flicker as the square of the cycle mean of γ·√S, so the modulation of the noise over
the cycle enters through an effective sensitivity, as in "A General Theory of Phase Noise in Electrical Oscillators"
(Hajimiri and Lee, section on cyclostationary noise sources).

**vtoi and the bias.** The same bias points give the small-signal current into each node from vbp and from vbn, and
through the impulse sensitivity the ring's frequency against each of them. A `.noise` of the bias cell, vtoi and the
lock window's mirror load, with vc as the input, takes that weighted sum of vbp and vbn as its output and refers its
noise to vc. The measured oscillator gain (`kv_hz_per_v` of the fit) turns it into frequency noise.

**Pump and filter.** A `.noise` of the hardened pump at N = 20 with up and dn both on, as in the PFD's reset overlap,
gives the current noise into vc held at mid-supply. It flows only for the overlap's share of the cycle (`pfd_reset_s`
over 20 ns, about 1 %), so its thermal part is scaled by that share and its flicker part by the share's square (design
note "Noise budget: the pump's flicker noise gated like white noise"), and the fitted filter impedance turns it into
noise on vc. A second `.noise` gives the noise on vc of the filter (R2 legs with their switches, C1 and C2) behind an
idle pump.

**PFD, divider, output buffer and reference.** These are a documented estimate, not a `.noise`. Each gate adds
√(kT/C)/SR of timing noise, with C = 5 fF a node and SR the slew rate of up, fb and clk_out in the characterisation's own
ripple and divider runs. The PFD and divider count six gates each and add at the reference once a cycle; the buffer's
two gates add at every output edge, outside the loop. Their flicker noise is left out. The reference itself is taken
at the floor of -150 dBc/Hz at 50 MHz that the architecture's jitter budget assumes, and is not simulated.

**Loop.** The continuous open loop is G(s) = Kpd·Z(s)·Kv/(s·N) from the fitted parameters, with Kpd = Icp/2π, Z(s) the
filter (C2 beside R2 in series with C1, and the parked units below N = 20) and Kv the measured gain. At the model's
least-crossover case the budget's loop must cross within 3 % of the model's own continuous crossover
(`bw_min_cont_mhz`). At 1.0 GHz, Icp is the mean of the up and down currents at vc = 0.5 VDD. The ring, vtoi, pump and
filter are shaped by |1/(1+G)|², the PFD, divider and reference by |N·G/(1+G)|², and L(f) is integrated to rms jitter
as √(2∫L df)/(2π·1 GHz).

## Budget at tt

Noise bench at tt, run alone on the cells of 1c8caaf (`signoff sim`, 2026-12-22), with the pump whose down side wins
the reset overlap, its small-signal gain at lock (1.08 times R1's at N = 20, `doc/notes/model-pump-charge.md`) and
R2 at 137.4 kOhm / N. The ring is the extracted layout and every other block its schematic. The budget before the
pump change (clean-clone CI run of 59c8be2, gain 2.28 times R1's and R2 at 78.5 kOhm / N) gave 7.96 ps with vtoi at
7.07 ps. The lower gain and the crossover it brings (1.70 MHz at the least case, against 1.93) leave more of vtoi's
flicker in the loop's band.

| Source | Jitter, ps rms | From |
|---|---|---|
| vtoi and bias | 8.35 | `.noise` of bias and vtoi referred to vc, times the measured gain of 536 MHz/V |
| Ring devices | 4.11 | impulse sensitivity from 49 kicks, `.noise` of the ring at 16 bias points |
| Filter | 0.77 | `.noise` of vc behind the idle pump, N = 20 |
| Reference | 0.28 | assumed floor of -150 dBc/Hz |
| Pump | 0.01 | `.noise` of the pump in the reset overlap, gated by its 1 % share |
| PFD and divider | 0.05 | estimate from kT/C and the simulated slew rates |
| Output buffer | 0.01 | estimate from kT/C and the simulated slew rate |
| Total | 9.34 | against 15 (stretch 12) |

![Phase noise by source at tt](phase-noise.png)

| Figure | tt |
|---|---|
| Loop code at 1.0 GHz, mid-window | 27 (1.005 GHz) |
| Γ rms of out, outb and mid (q_max = C·VDD) | 1.74, 1.74, 1.75 |
| Node capacitance of out, outb and mid from the kicks | 79, 80, 79 fF |
| Largest difference between 1 fC and 2 fC kicks, share of the peak | 3.2 % |
| Ring frequency against vbp and vbn, through the impulse sensitivity | -3.56 and +2.24 GHz/V |
| Flicker corner of the ring's device noise, cycle mean | 1.27 MHz |
| 1/f³ corner of the ring's phase noise | 134 kHz |
| Ring alone at 1 MHz, open loop and in the loop | -93.5 and -100.0 dBc/Hz |
| Crossover at 1.0 GHz, continuous | 2.14 MHz |
| Budget's crossover at the model's least case, against the model's (continuous) | 1.683 against 1.683 MHz |
| CPU time of the budget's own simulations | 183 s |

vtoi's flicker noise dominates the budget. Referred to vc it is 0.88 µV/√Hz at 10 kHz and 0.12 µV/√Hz at 1 MHz,
against a white floor of 89 nV/√Hz. A `.noise` of the same deck with its device summary (in a scratch folder) puts
about half of it in the converter device (Xcv, 6/0.3 µm) whose current the ring's pull-ups copy, then in the vbn diode
(Xdn) and the amplifier's load. A longer converter and mirror would lower it, at the cost of vbp's settling. Flicker
noise sets the ring's own contribution too: the device noise turns from 1/f to white at about 1.3 MHz, but the ring's
small mean sensitivity keeps its 1/f³ corner at 134 kHz.

Two checks back the sensitivities. With vbp and vbn from ideal sources, a 5 mV step moved the extracted ring at code
27 and tt by -3.43 GHz/V on vbp and +1.73 GHz/V on vbn (transient runs of the oscillator deck in a scratch folder,
2026-12-21), against -3.56 and +2.24 GHz/V from the impulse sensitivity. The same weights give a vc to frequency gain
of 628 MHz/V through vtoi's small-signal path, against the 536 MHz/V measured, so the vbn path reads about 20 % high,
and the budget uses the measured gain.
