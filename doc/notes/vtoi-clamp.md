# vtoi: lower window edge clipped by the first amplifier

The first difference amplifier used input pairs of W = 1 um, L = 0.5 um at about 10 uA each. Their full-steering
input was only 0.12 V, so the converter node a stopped following (vc + v0)/2 at 0.79 V, just under the 0.815 V that
the bottom of the window needs at 1.8 V. Doubling the length raised the full-steering input to about 0.2 V. The
converter now tracks (vc + v0)/2 within about 10 mV across the window at every corner, and with vc at the rail the
ring still runs only 11 to 18% above its window-top frequency.
