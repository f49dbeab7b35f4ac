# Window: hold path isolated from the filter

The hold switch put 60 um of drain junction straight on vc, so a 100 fC deposit there reached the filter
whole. A series res_high_po from the switch to vc cannot fix this on its own. vcap settles from a rail
through the hold source and R2 in series into C1, which already took 3.56 us at ss against the 4 us wait,
so vc had room for about 1 kohm more. A strike node behind 1 kohm is never clamped, because the 1.1 mA peak
of the deposit flows through the resistor without lifting the node past a rail.

The hold divider now drives vcap, and its output node carries nothing but the two divider legs. Settling is
then R*C1 with R the divider's own 8 kohm, and R2 is no longer in series. Each leg is 16 kohm, about the
R1 of the largest pump slice, and isolates the switch node at its rail end. The legs and their switches
work as the pump's switch nodes do. A strike lifts the node to a junction clamp, and only the current
through the leg meanwhile, plus the charge left on the node, goes on to vcap.

The charge left on the node matters. With 2.85 um legs (21 fF of poly to substrate at each end) and a
20 um pmos switch, 82 fC still got through at tt. Narrower legs (1.41 um) and a two-finger pmos on a
shared drain fix this. Each node carries an nmos and a pmos junction so that either polarity is clamped.
In the pump bench the worst of the four hold deposits (two nodes, two polarities) is 54 fC at tt, 49 fC
at ss and 60 fC at ff, against 43, 37 and 49 fC at the pump's own slice-4 switch node. The peak on vc
stays under 4 mV, because the charge lands on C1 and not on C2.

The top level must connect the cell's vc port to vcap.
