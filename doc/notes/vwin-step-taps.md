# Window: step taps from equal units

The step taps at 0.49 and 0.51 vdd were first cut into the ten-unit ladder by splitting each middle unit
into a 10.8 um and a 1.2 um piece. Every res_high_po carries a contact head of about 400 ohm at 0.69 um that
does not scale with length, so the two pieces together came to 6.7 kohm against 6.2 kohm for a whole unit.
The middle span grew, and at tt the window taps moved to 60.67 % and 39.33 %, outside their rows.

The ladder is now 100 identical units (2.85 um by 4.2 um, about 620 ohm each), with the taps 40, 49, 50, 51
and 60 units from vss. A tap is then a count of units whatever the head and body do over process and
temperature. Total resistance and the window pair's power are as before. At tt the taps are 59.99, 50.98,
49.98, 48.98 and 39.99 %, about 0.015 % under the count because of the comparators' kickback current.
