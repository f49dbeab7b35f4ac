# Reset width over the corners

The first reset path, the NAND into a short poly resistor loaded by an nmos gate capacitor, gave an overlap
of 217 ps at tt, 286 ps at ss and 168 ps at ff. That is too long, and its 1.7:1 spread is wider than the
1.67:1 that 150 to 250 ps allows. Most of it was gate delay (the NAND charging the capacitor through a short
resistor, and a heavily loaded q), which spreads about 1.32 and 0.79 against tt, while the resistor into
gate oxide spread only about 1.04 and 0.90. We removed the capacitor, lengthened the resistor to 12 um so that
the reset inverter's own gate is the load, and took load off q. The overlap is now 159 to 227 ps.
