# Model: a phase step where a pump pulse crossed a table point

With the fitted parameters at tt, the worst ratio step (11 to 10 from the top of the window) read 1.81 us, close to
the 2 us of the specification. The frequency had settled within 0.04 % and then jumped by 0.12 % for one cycle and
alternated by 20 ps a period from there on. Each dn pulse dips vc on the small C2 at N = 10, and once the dip
reached the table's 0.90 V point the phase of the interval was worked with the slope of the wrong segment. The model
now integrates the phase with the chord slope from vc to the interval's mean vc, which does not jump when a dip
crosses a table point. The same case settles in 1.13 us, and no other figure moved.
