# Ring: series PMOS pull-up ran out of headroom

The first ring used the textbook starved inverter, a starving PMOS in series with the switching PMOS (and the same on
the NMOS side). At L = 0.3 um the pfet_01v8 threshold is close to 0.95 V, so two PMOS in series left almost no
headroom. Above about 1.5 GHz the switch, not the starving device, set the edge rate, and frequency grew only as
I^0.45 to I^0.6 at code 0 (1.52 to 1.73 GHz for a 1.33x current step). That would have cut the span of one code to
about 10% of frequency, below the 12% that the overlap row needs. Each stage now has a PMOS current source as its
only pull-up and a starved NMOS pull-down at twice that current, so both edges run at the pull-up current. The same
test then gave I^0.85 to I^0.9 at code 0 and about I^1.0 at code 255.
