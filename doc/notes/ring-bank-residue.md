# Ring: bank capacitors left too much capacitance when off

The first bank used MOS capacitors with the gate on the stage node and source and drain driven from the code bit.
With source and drain at vdd the device is off, but the gate still sees its depletion and overlap capacitance, 22 to
33% of the on value for nfet_01v8_lvt (0.43 of 1.30 fF at W = 0.42, L = 0.5 um). Across 255 units that residue alone
was larger than the whole code-0 node, so no sizing reached the planned 4.8:1. The bank now uses the device the
other way round, channel (source and drain) on the stage node and gate on the bit line, which leaves only the
junction and overlap, about 0.56 fF a device whatever its length. Bits 3 to 7 are built from 8-unit devices
(L = 2.22 um), so a stage node carries 34 bank devices instead of 255.
