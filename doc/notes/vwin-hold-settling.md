# Window: hold settling is set by R2 and C1

Holding vc at vmid cannot bring vcap within 5 mV of vmid inside 2 us from a rail. Even with an ideal
source on vc, vcap settles through R2 into C1 with R2 C1 = 8.65 kOhm x 48 pF = 0.415 us at tt, and
0.9 V to 5 mV takes ln(180) = 5.2 time constants, which is 2.16 us. With the kit's high R and C at ss
this becomes about 2.8 us, and we measure 2.45 us at tt, 3.56 us at ss and 1.84 us at ff. Meeting
2 us needs a path that drives vcap directly during hold, or R2 bypassed while hold is high, or a
longer wait before band search starts counting.
We keep the path as it is and let band search wait 200 reference cycles (4 us) after hold before its first count,
which covers the 3.6 us at ss. The cmp bench holds hold_settle_us to that wait.

Since the hold divider moved to vcap (Window: hold path isolated from the filter), R2 is out of the hold path and the
time constant is the divider's 8 kohm with C1. The cmp bench gives 2.08 us at tt and 2.92 us at ss, so the
200-cycle wait keeps about 1 us in hand at ss.
