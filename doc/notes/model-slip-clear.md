# The model forgot a slip that spanned the clear

The model set slip once for each PFD pulse that outlasted its threshold and cleared it at every rising edge of clr.
With the loop far off frequency, a pulse often starts before the sample on ref's falling edge and is still high after
the clear that follows. The model then set slip for the first sample only, and the next sample read it clear. With
the loop 44 % slow, slip was set in 1109 of 2001 samples but never more than twice in a row, so lol never rose.

The transistor lock window does not behave that way. Its ramp runs while up or dn is high, holds its level for about
2.5 ns after the pulse ends before it is reset, and its latch is set-dominant. A clear that arrives while the ramp is
past its trip point leaves slip set, and pulses that follow each other within the hold add up on the ramp.

## Fix

The model now carries the ramp as busy time since its last reset. A pulse that starts within the hold of the last
one continues from that level, the trip comes when the sum reaches the threshold of the pulse that started the busy
period, and the rising edge of clr leaves slip at the trip state instead of clearing it. The hold is fitted at each
corner from the up-pulse lockwin deck of the characterisation, as the mean delay from each pulse's end to the rise
of the ramp's reset (`slip_hold_s`, 2.46 ns at tt).

The logic bench has a case of a loop running 40 % slow and 40 % fast from lock at N = 20. From the first sample that
sees slip, lol must be set within four samples. A copy of the model that clears slip at every clr fails it: at 40 %
slow lol was not set within four samples, and the case failed three of its checks in all.
