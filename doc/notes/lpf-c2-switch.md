# C2 switches too slow for a deposit

The first cut switched each C2 leg at its bottom plate with a small nmos (1.68 um for the 16 leg). Its
on-resistance with the leg made a time constant of 0.5 ns at tt and 0.8 ns at ss, longer than a deposit or a
pump pulse, so fast charge on vc saw little of C2. The plain pump's 100 fC peak was 220 mV at tt and 262 mV at
ss, and the hardened pump's locked ripple was 10 mV. The switch width is now 1 um per unit weight, about 50 ps
with its leg at tt, and those figures are 72 mV, 64 mV and 2.9 mV.
