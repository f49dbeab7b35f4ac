# Lock window: servo start-up

x has no DC path, since Cs is never connected to x and to ground at once. The operating point therefore
puts x near vm with the servo source off, and the amplifier has to slew the source gates by up to 1.3 V
on its tail current. At ss, -40 C and 1.71 V the servo needed more than 30 reference cycles. The same
corner showed a second fault: with body effect the pfet pair needs about 0.98 V, which at vm = 0.68 V
leaves about 50 mV across the tail.

We added a sink on x of about 5 % of the servo current, mirrored from the bias. It gives the operating
point a source that is already on, and the servo is then within 1 mV of its final gate voltage 160 to
300 ns after the start (8 to 15 cycles) at the corners and crossings. From a 100 ns supply ramp, which
also waits for the bias cell, it takes about 420 ns at tt and 580 ns at ss, -40 C and 1.71 V. The
current comes up from below and overshoots by at most 2 mV on the gate (about 3 %), so during start-up
the threshold is longer than its final value, never much shorter. We estimate that the sink's own
spread with the bias current moves the threshold by 1 to 2 %. The pair is now pfet_01v8_lvt with its
well tied to the tail, and the tail current was doubled to about 4 uA.
