# Logic in d_cosim: falling-edge flops clocked twice

In the first d_cosim run of the preset wrapper, clr rose about 1 ns after ref fell and dropped again
30 ps later. adc_bridge gives an unknown level while its input sits between in_low and in_high, so each
falling edge of ref reached the logic as 1 to x and then x to 0, which are two negedge events. The lock
detector's falling-edge flops toggled twice, and the clear pulse was lost. The wrapper now holds every
input at its last known level, so an edge reaches the logic once whatever the bridge thresholds are. The
1 ns was d_cosim's default output delay, so the instance now sets delay=50p. With both changes, clr rises
about 115 ps after ref crosses 0.9 V and falls at the next rising edge.
