# Plain pump up/down ratio

The first cut of cpplain sourced 65.9 uA and sank 69.6 uA at N = 20 and vc = 0.9 V, a 5.5% mismatch. The
pmos diode sits at about 1.34 V source-drain while the slices sit near 0.9 V, and channel-length modulation at
L = 2 um moved the ratio. The diode widths are now set from the simulated currents (11.0 um pmos, 5.82 um
nmos), which gives 69.1 uA both ways at tt.
