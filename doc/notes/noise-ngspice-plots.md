# Noise budget: ngspice names its noise plots by what came before

The ring's noise deck runs a .noise for every node at every bias point and writes the spectral plot of each, then
two one-point ac runs for the small-signal currents from vbp and vbn. The first deck wrote `setplot noise1` after
each .noise and failed from the second bias point on with "no such plot named noise1", because the ac plots left in
memory shift the names of the plots that follow. The deck now runs `destroy all` after every write and every ac
run, so each .noise starts again at noise1 and noise2.
