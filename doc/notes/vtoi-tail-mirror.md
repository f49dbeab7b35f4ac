# vtoi: amplifier tail from the bias cell

The amplifier tail used to come from a res_high_po to vdd, so its diode current moved with supply and R from
13.6 uA (ss) to 21.3 uA (ff). The diode now takes the bias cell's ibp, 20.1 to 20.8 uA at the three corners.

With the tails a full copy of the diode, the clamp failed at ss. The tail current no longer drops at ss, so the
slow, hot pairs steered fully only about 0.27 V outside the window, and with vc at the rail code 255 ran 30.4 %
above its window-top frequency (code 128 28.6 %, code 0 22.2 %). The tails are now 3/4 of the diode, and
code 255 runs 23.9 % over at ss and 22.7 % at ff, 125 C and 1.71 V, the worst crossing for the clamp.

Note that the tails do not copy the diode exactly. Their drains sit 0.08 to 0.23 V above vss, under their
saturation voltage, so their current moves by about a third as vc crosses the window. We tried the diode and
tails at 6 um to bring them into saturation. The converter current over the window (top against bottom) stayed
at 1.20 against the ideal 1.22, and the local slope at the window edges moved by at most 6 %, because the pairs
starting to steer fully set that slope, not the tails. We kept the short devices.
