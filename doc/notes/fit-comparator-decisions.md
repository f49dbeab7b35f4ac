# Characterisation: comparator offset from scattered decisions

The offset was first taken where the high comparator's decisions changed from low to high on a 0.2 mV a
cycle ramp (inp rising through vh behind 1 kOhm). At tt the decisions changed nine times, with isolated
high decisions 5.7 mV below the tap and a run of low ones 0.3 to 2.1 mV above it. At ff six decisions of
60 were wrong, some at 5 to 6 mV of overdrive. The low comparator turned cleanly at every corner. The
offset is now the threshold that the fewest decisions contradict, read at the gate nodes because the
cell's input RC lags the ramp by about 1 mV, and the count of wrong decisions is printed beside it
(cmp_wrong_high, cmp_wrong_low). A wrong decision at 5 mV overdrive is a fault of the comparator, which
the comparator's own bench should catch. The model takes the offset, not the scatter.
