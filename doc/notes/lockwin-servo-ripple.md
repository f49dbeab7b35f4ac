# Lock window: servo ripple at ref made up and dn differ

The servo node x is a sawtooth at 50 MHz, because Cs takes its charge once a cycle, and the amplifier
passed about 16 mV of it to the source gates. Up pulses start at ref's rising edge and dn pulses end
there, so the two saw different parts of the ripple. At tt the up threshold was 0.3 ns longer than the
dn threshold. We now feed the ramp source through a 100 kOhm, 250 fF low-pass and made Cx twice Cs. The
ripple on the ramp gate is about 2 mV peak to peak, and up and dn agree within 30 ps at every corner.
