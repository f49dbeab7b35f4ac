# Loop bench: what the vc agreement sees of C1

The first form of model_vc_error compared vc at each reference edge, each record from its own first sample, as a
share of the measured record's peak excursion. On a sampled second-order loop with the design numbers at N = 20
(69 uA, R2 8.65 kOhm, C1 48 pF, C2 1.23 pF, 550 MHz/V, 500 ps start), a halved C1 gave 27.7 and 23.6 % and a doubled
C1 only 15.2 and 15.8 %, so the 20 % row passed a doubled C1. At the reference edge vc still holds about 15 % of the
step that the last pulse put on C2 (R2 C2 is about half a period), and that part does not depend on C1.

## Fix

The measure now reads vcap, C1's plate, 0.9 of a reference period after each reference edge, where the charge of
the cycle's pulse has mostly moved from C2 to C1. Each record is taken as its excursion from the voltage its side
was started at (its lock) and divided by its own phase step. The same sampled loop, in the measure's tests, now
gives:

| filter against the design | phase record | vcap record (both orders) |
|---|---|---|
| C1 halved | 10.6 % | 88.8 % and 47.7 % |
| C1 doubled | 3.5 % | 46.9 % and 86.7 % |
| design, started 3 mV above or below its lock | 8.8 and 10.2 % | 150 and 174 % |

Both changes of C1 are now caught by the 20 % row, and the test that once expected a doubled C1 to be caught as a
listed miss passes. The phase record still does not see C1 much, which is why the vc row exists.
