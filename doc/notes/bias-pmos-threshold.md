# Bias: long pfets and the supply headroom

The first cut used L = 2 um pfets for the mirror, and at tt the core settled with pb at 0.14 V and the
output near 50 uA instead of 20 uA. In this kit pfet_01v8 has |Vth| near 0.55 V at L = 0.15 um but close
to 1 V from L = 0.25 um up, so a long pfet needs most of the 1.8 V supply and pushes the 4x nfet into
triode. We moved the pfets to L = 0.5 um and made them wider. A single L = 20 um pfet for the start-up
pull-up also failed at ss (the model reports a negative Pclm), so that pull-up is two L = 8 um devices in series.
