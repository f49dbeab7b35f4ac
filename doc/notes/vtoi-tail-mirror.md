# vtoi: amplifier tail from the bias cell

The amplifier tail used to come from a res_high_po to vdd, so its diode current moved with supply and R from
13.6 uA (ss) to 21.3 uA (ff). The diode now takes the bias cell's ibp, 20.1 to 20.8 uA at the three corners.

Note that the tails do not copy the diode. Their drains sit 0.08 to 0.23 V above vss, under their 0.23 V
saturation voltage, so each tail carries 10 to 18 uA as vc crosses the window. We tried the diode and tails at
6 um to bring them into saturation. The converter current over the window (top against bottom) stayed at 1.20
against the ideal 1.22, and the local slope at the window edges moved by at most 6 %, because the pairs
starting to steer fully set that slope, not the tails. We kept the 2 um devices.
