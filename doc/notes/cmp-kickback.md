# Comparator: kickback through unequal source impedances

With vcap fed straight to the gates through a 50 kOhm, 1 pF RC and the taps bypassed with 4 pF, the
gate node on the vcap side moved by 12 to 22 mV against its source during evaluation, which is more
than the 5 mV overdrive under test. We estimate the charge drawn by the 8 um x 0.5 um input pair when
the tail turns on at about 20 fC, and it moves a 1 pF node four times as far as a 4 pF tap. We now
place an equal 40 kOhm and 2 pF on both inputs inside the cell, so the kick is common mode and the
vcap RC does not have to be added at the top level.
