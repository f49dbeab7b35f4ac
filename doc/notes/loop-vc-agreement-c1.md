# Loop bench: what the vc agreement sees of C1

model_vc_error compares vc at each reference edge, each record taken from its own start, as a share of the
measured record's peak excursion. We checked it on a sampled second-order loop with the design numbers at N = 20
(69 uA, R2 8.65 kOhm, C1 48 pF, C2 1.23 pF, 550 MHz/V, 500 ps start), written into the measure's tests.

| filter against the design | phase record | vc record (both orders) |
|---|---|---|
| C1 halved | 9.1 % | 27.7 % and 23.6 % |
| C1 doubled | 5.3 % | 15.2 % and 15.8 % |

Halving C1 is caught by the 20 % row and doubling it is not. At each reference edge vc still holds about 15 % of
the step that the last pulse put on C2 (R2 C2 is about half a period), and that part does not depend on C1, so it
sets the peak excursion that the difference is divided by. The test that expects doubling to be caught stays in as
an expected failure, and the gap it measures is pinned beside it.
