# Ring: code step close to the limit at the fast corner

With a unit of L = 0.35 um (0.71 fF of switched capacitance) the largest one-code step was 1.68% at the typical corner
but 1.87% at the fast corner, where the fixed junction and wire capacitance is smallest against the unit. The unit
was shortened to L = 0.31 um and the other bits scaled with it, which brought the fast corner to 1.64% and moved the
lowest frequency there from 0.34 to 0.39 GHz.
