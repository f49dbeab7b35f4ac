# Lock window: threshold spread over corners

The first cut charged a MOS capacitor through res_high_po and tripped an nfet near its threshold.
Its threshold ran from 3.75 ns at ff to 5.8 ns at ss for 4.7 ns at tt, wider than the +-0.5 ns allowed,
because R moves by +17/-14 % and the trip voltage hardly tracked it. We now charge the capacitor
from a copy of a constant-gm core and trip where the ramp passes the core's nfet gate voltage, which
gives 3.07 to 3.19 ns at the three sign-off corners. The core current follows R only where process
and temperature move together, so with them crossed the threshold is 4.9 ns (ss, -40 C) and 2.2 ns
(ff, 125 C, 1.71 V). That case is open.
