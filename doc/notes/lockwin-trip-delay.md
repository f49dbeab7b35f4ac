# Lock window: trip delay on a moving ramp

With the ramp reset as soon as the pulse ended, the trip inverter had to switch while the ramp was still
climbing, and slip was set only once the ramp had passed vm by about 130 mV, which is 0.6 ns of extra
threshold at tt. That delay depends on the inverter's gain and load and so moves with the corner, and it
made the shortest slip pulse 3.7 ns where the ramp crossed vm at 3.1 ns. We now hold the ramp for about
3 ns after each pulse (a starved inverter on 2 uA from the bias delays the reset) and only then discharge
it. The trip inverter decides on a ramp that has stopped, so the threshold is where the ramp reaches vm.
