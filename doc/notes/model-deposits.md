# Model: deposit figures for the charge that reaches vc

A strike on the pump's switch node does not put its whole charge on the filter. The node's junctions clamp it, and
only what flows through R1 reaches vc. The characterisation therefore strikes the pump as the loop runs do and
measures that charge. The ripple deck (PFD, pump and filter at N = 20 in lock) goes on for two more reference cycles
after its ripple window, and takes 100 fC and then 200 fC into `sw4`, each 5 ns after a reference edge, with a
10 ps rise and a 100 ps fall. An ammeter between the pump and the filter carries the current, whose integral over
the rest of each cycle, less that of a quiet window at the same phase, is the charge on vc. At tt that gave
43.3 fC and 52.4 fC, written as `set_charge_c` and `set200_charge_c`. The two extra cycles took the ripple deck
from 18.4 s to 26.4 s of CPU at tt, each run alone.

## Figures of the estimates run

The figures follow Chapter IX of the dissertation on single-event transients in phase-locked loops and its
Appendix A (section B), for the charge Q that reached vc, at N = 20 on the code nearest mid-window. Icp is the pump
current of the side that answers (dn for charge into the filter), Kv the table's gain at that point and C the sum of
C1 and C2.

| Figure | Expression | tt, 100 fC struck | tt, 200 fC struck |
|---|---|---|---|
| `set_charge_fc` | measured | 43.26 | 52.36 |
| `set_trec_est_ns` | Q/Icp (Table IX-2) | 0.613 | 0.742 |
| `set_vc_step_est_mv` | Q/C (IX-4) | 0.865 | 1.047 |
| `set_period_error_est_fs` | fe/(flock (flock + fe)) with fe = Kv Q/C (IX-5, IX-6) | 481 | 582 |
| `set_tau_crit_est_us` | flock C/(Icp Kv), which is β flock/ωn² (IX-7) | 1.274 | 1.274 |
| `set_peak_est_ps` | sampled loop, peak at the output edges | 160.5 | 194.2 |
| `set_recovery_est_cycles` | sampled loop, back within 5 % of the peak | 10 | 10 |
| `set_peak_model_ps` | event model against its unstruck twin | 160.6 | 194.4 |
| `set_recovery_model_cycles` | event model | 9 | 9 |

The 200 fC figures carry the prefix `set200_`. (IX-6) is the error of the worst single output period, so it is far
smaller than the peak displacement, which builds up over several periods. The ideal recovery of 0.6 ns is short
against the reference period, so the sampled loop's own settling is the recovery. The dissertation bounds the real
recovery by trec + TREF + ts (IX-2), and the model used to print that sum with its own settling as ts, which counted
the recovery twice. It now prints the sampled loop's settling alone. The critical time constant is about two thousand
times trec, so a 100 fC strike is nowhere near the regime where (IX-6) runs away.

## The sampled loop's peak

Most of the peak comes from the first nanoseconds. The charge first lifts vc by Q/C2 (about 33 mV at tt), which
shares into C1 through R2 with a time constant of R2 C2 (about 11 ns), so the output runs ahead by about
Q R2 Kv/f before the pump answers at the next reference edges. For 43 fC that is about 200 ps, and the pump holds
the peak to 160 ps. The sampled loop is therefore read at every output edge (20 a reference period at N = 20), with
the charge landing 5 ns after a reference edge as in the loop runs, and the pump acting at the reference edges.
`sv_model.deposit_peak` returns this peak for the loop
bench, which compares it with the transistors' displacement from their unstruck twin.

The oscillator kick keeps the same form: a 100 ps kick displaces the output by the kick itself (Table IX-2 gives
trec = |Tc|), and `osc_recovery_est_cycles` is now the sampled loop's settling alone.
