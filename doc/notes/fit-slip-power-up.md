# Characterisation: lock window latch at power-up

At ss both threshold runs failed with "a pulse wider than the threshold left slip clear". The slip latch
powered up set, so the first locked cycle, a 0.2 ns pulse sampled before the first clr, counted as a set
and made every later, wider pulse look like a miss. Pulses are now judged only from the second reference
cycle on, after the first clear.
