# Lock window: threshold spread over corners

The first cut charged a MOS capacitor through res_high_po and tripped an nfet near its threshold.
Its threshold ran from 3.75 ns at ff to 5.8 ns at ss for 4.7 ns at tt, wider than the +-0.5 ns allowed,
because R moves by +17/-14 % and the trip voltage hardly tracked it. The second cut charged the capacitor
from a copy of a constant-gm core and tripped where the ramp passed the core's nfet gate voltage. That gave
3.07 to 3.19 ns at the three sign-off corners, but the core current follows R only where process and
temperature move together, so with them crossed the threshold was 4.9 ns (ss, -40 C) and 2.2 ns
(ff, 125 C, 1.71 V).

No current taken from R can fix this, so we now refer the ramp to the reference period. A servo sets the
ramp current so that a 114 fF capacitor switched by ref draws it at vm, the switching point of an inverter
tied input to output. The ramp capacitor then trips a copy of that inverter, so the time to trip is a
capacitor ratio times Tref, and vm, R and the bias current all drop out. Over the three corners and the
twelve crossings (-40 and 125 C, 1.71 and 1.89 V at each corner) the threshold is now 3.07 to 3.26 ns
for up and dn alike.
