# Charge sweep order and the extra charge

The charge sweep first ran its leads outward from zero, alternating in sign as far as the grid allowed, so that vc
stayed near its preset. On the steered pump at tt, N = 10 and 0.40 vdd (model bench, `signoff sim ... model`, the
cells of 83cca18) the charge beyond R1 and the pulse widths then stepped by 0.3 to 0.7 fC between neighbouring
leads (10.45 fC at -450 ps against 10.08 and 9.76 fC at -500 and -400 ps), while the measured charge itself rose
smoothly. The R1 part is worked with vc as recorded, and each cycle still feels the filter's answer to the cycle
before it (R2 C2 is several ns against a 6 ns cycle). A cycle that followed a large up pulse of the other sign saw a
different vc than its neighbours. Across 60 ps those steps are a quarter of the slope, and the model's gain at lock
at the bottom of the window came out at 18.3 fC/ns against the sweep's 27.7 fC/ns, which pulled the least
crossover down to 1.23 MHz.

The leads now rise cycle by cycle from -1 ns, so the previous cycle's answer changes smoothly along the grid. Rerun
as a scratch deck written by the fit's charge deck on the same cells, the extra charge stays within 0.1 fC of its
neighbours from -700 to -140 ps, and the sweep's slope at that lock lead is 26.6 fC/ns.
