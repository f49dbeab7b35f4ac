# Characterisation: filter fit

The filter's R2, C1 and C2 were first fitted to its impedance at vc by linear least squares on
Y (1 + jw R2 C1) = jw (C1 + C2) - w^2 R2 C1 C2. On the simulated lpf at N = 20 this gave C1 about 70 times
too small, although the same fit was exact on an ideal network. The switches and plates add about 36 Ohm
in series at tt, which only shows above 100 MHz, and the linear form weights those points heavily. We now
start from the lowest and highest frequency, refine R2, C1, C2 and a series resistance by Gauss-Newton on
the logarithm of the impedance up to 200 MHz, and fail the fit when any point is missed by more than 2 %.
The tt fit matches within 0.3 % and gives R2 N = 170.5 kOhm, a C1 unit of 2.44 pF and C2/N = 66.5 fF.
