# Prescaler: charge sharing in the first TSPC stage

The first cut of the prescaler put the clock pfet of each first stage next to vdd, with the data pfets between it
and the stage output. At tt and 1.5 GHz it divided by 1.5 instead of 2 with mc low. When qa_n fell while the clock
was high, the inner node of the pull-up stack, still at vdd from the previous low phase, shared its charge into xa
and lifted it to about 1 V, so the precharge stage evaluated again and A toggled twice in one cycle. The clock pfet
now sits next to the stage output in both flip-flops, which isolates xa from the whole pull-up network while the
clock is high. In hand runs the prescaler alone then divided correctly up to 2.2 GHz at ss.
