# Pump offset from the reset overlap

The first cut of vcp put 15 fC into the filter in every locked cycle at tt and gave 26 mV of ripple on vc.
During the PFD's reset overlap both gates of a slice are on, and the up pmos (6.72 um in slice 4) beat the
down nmos, so sw4 sat near 1.25 V for the whole overlap. The down gate also let go about 20 ps before the up
gate, which left sw4 at 1.69 V, and its 10 fF then emptied into vc through R1. We halved the switch widths
(R1 is shortened by the extra on-resistance), sized the down nmos for an even fight near mid-supply, and gave
the pull-down of the down-gate NOR a 0.25 um channel so that both gates let go together. The offset is now
2.3 fC at tt, -2.8 fC at ss and 5.4 fC at ff, and with the wider C2 switches the tt ripple is 2.9 mV.
