# Comparator: hysteresis from the output latch

A NAND latch driven straight from the StrongARM outputs left the high comparator stuck low with
+7 mV at its inputs. The NAND input on the side whose output was low saw a larger gate capacitance,
so the node that had lost the last decision also fell more slowly in the next one. Equal inverters
now buffer both outputs into a NOR latch, so the load on xp and xn is the same whatever the latch holds.
The measured offset at tt is now below 0.2 mV.
