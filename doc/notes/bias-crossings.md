# Bias: current at the crossings

The constant-gm core holds its current at about 1/(mu Cox (W/L) Rs^2). At the sign-off corners the mobility and
the resistor move against each other, because ss pairs slow, hot devices with high R and ff pairs fast, cold
devices with low R, so ibp stays at 19.9 to 20.6 uA. At the crossings they move together. ibp falls to 13.7 uA
(ss, -40 C) and 14.2 uA (ff devices with high R and C) and rises to 29.1 uA (ff, 125 C, 1.71 V) and 30.4 uA
(ss devices with low R and C). ibn follows within 0.4 uA, so the 15 to 25 uA rows are missed at all four crossings.

We have not mended this. R alone moves the current by 1.45:1 (ff devices at -40 C give 14.2 uA with high R
and 20.5 uA with low R), and temperature alone by 1.5:1 (ss devices with high R give 13.7 uA at -40 C and
20.6 uA at 125 C). Together that is 2.2:1, against the 25/15 that the rows allow, and a constant-gm core goes
as 1/(mu R^2) by design. Holding the rows at the crossings needs a reference of the form V/R with a
temperature-flat V, which is no longer a constant-gm bias and changes the plan. vtoi takes the
current as its amplifier tail and lockwin as the current of its servo, so whether the loop cares is read from
their own rows in the crossings table.
