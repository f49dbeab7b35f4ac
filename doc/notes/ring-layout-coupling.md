# Ring layout: wire on the stage nodes cost a third of the range

The first drawing of the ring ran the three stage-node tracks side by side in metal 3 (0.38 um apart) over the full
width of the block, with the two bias tracks beside them, and built the bank's upper bits from 8-unit devices of
L = 2.22 um, 31 fingers on each node. Magic extracted 34 to 40 fF of wire on each node, 7.5 fF of it between mid and
its two neighbours, which switch against it. At ss with the control voltage at the window top and code 0 the
extracted ring ran at 0.846 GHz, against 1.46 GHz for the schematic with its 5 fF wire estimates, and the range row
needs 1.0 GHz there.

Two changes brought it to 1.114 GHz at the same point (oscillator deck of the loop's characterisation, ss). The node
tracks are now 0.88 um apart and each runs 44 um, from its stage to the next stage's switch gate, so the three nodes
still carry equal wire, and the bias tracks moved over the core rows whose gates they feed. Bits 4 to 7 are now made
of 16-unit devices of twice the length (L = 4.44 um), which halves the fingers on each node and with them the
coupling of the source and drain contacts to the gates. The nodes now carry 27 to 30 fF of wire, of which about
2.7 fF lies between neighbouring nodes.
