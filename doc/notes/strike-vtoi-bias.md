# Deposits on vtoi's outputs

The node table of the loop (`doc/strikes.md`, tt, transistor loop) put 100 fC on every node class. Into vbp and out
of vbn, the output phase moved by 3136 and 3128 ps and came back in 21 reference cycles, against 157 ps and 6 cycles
at the pump's switch node. Both deposits push the ring's current up. vbp carries the amplifier's dominant pole (the
decoupling device Xdc1 beside the pull-up gates of all three stages), so the amplifier brings it back only slowly,
and the ring runs off frequency for that time. The phase error then integrates the frequency error, and the loop
has to take it out through the filter like any other phase step.

A larger capacitor on vbp alone does not help much: the voltage step falls with C, but the restoring time grows with
it. The node's impedance has to come down, for example with a source follower or a second, faster path in vtoi's
output, or with the pull-up gates fed from a low-impedance copy of vbp. None of this is built, so the row stays in
`signoff/pending` as strike-vtoi-bias. The specification binds only the deposit at the pump output.
