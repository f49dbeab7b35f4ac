# Ring: no start-up in a noiseless simulation

With vtoi enabled from cold, all three stage nodes rose and fell together and the ring sat at its DC point for
20 ns or more, and at code 255 at the slow corner it had not started after 30 ns. Two causes: the transient has no
noise to leave a symmetric state, and the first vtoi had 0.85 pF on vbp, which its 20 uA amplifier took about 60 ns
to slew. The vbp and vbn decoupling was cut to about 0.2 pF and 0.13 pF, and two weak long-channel devices now
hold outb low and mid high while vtoi keeps the ring off, so the ring starts from a skewed state on enable.
