# Model: a parameter file must be complete

The model's package holds a design value for every scalar, so that a bench can run it on the plan's numbers. Given
a parameter file, it used to take whatever the file named and keep the design value for the rest. A fitted file
that lost a line (say `r2_ohm_n`) would then run the bandwidth rows on 173 kΩ without a word, and an empty
oscillator table fell back to the plan's ring.

The package now lists the 41 scalars it reads from a file (every `r1_*_slice*`, `r2_leg*`, `c2_leg*` and the rest)
and stops with an error naming each one that the file does not give, or when the file has no oscillator row. A leg
with no positive R2 or a negative C2 is refused too. The logic bench runs the model on its own oscillator tables
with the design values on purpose, and asks for that with `+design_defaults`, the one way left to run on them.

Icarus 13 crashed (segmentation fault) on the first oscillator row that was not a number, in the scan that checks
each word. The test of a garbled file still passed, since a crash fails the run, but the error never reached the
log. The scan now runs to the end of the word instead of returning from inside its loop, and the row is reported.
