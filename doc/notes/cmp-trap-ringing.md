# Comparator: wrong decisions from trap integration

At ss and -40 C the cmp bench gave 76 wrong decisions and an offset of 8.8 mV, all in the high window
comparator, whose inputs sit at 1.03 V. In a deck of the comparator alone the wrong decisions were single
cycles, 5 to 10 mV from the tap, between correct ones on either side. Four comparators of different input
RC and precharge sizes on the same inputs all flipped in the same cycle, which no input offset would do.
With a 20 ps maximum step, or with gear integration at the bench's 0.4 ns, every copy flips within 0.11 mV
of the tap. Trap integration was ringing on the regenerating latch nodes and the latch resolved on the ringing.

The cmp bench now sets gear integration for its own run. The circuit is unchanged. The other benches keep
trap, which the oscillator needs.
