# Prescaler: output edge and the swallow timing

With two inverters behind qa_n, the prescaler output rose as A fell, at the start of state (A, B) = (0, 1), and
the counters clocked on that edge. The prescaler samples mc at the end of that same state, so the counters had a
single input cycle to update mc. At ss and 1.5 GHz, mc_n settled 16 ps before the sampling edge, so no cycle was
swallowed and every odd ratio came out one short (11 gave 10). The output is now a single inverter on qa_n, so it
rises with A and the counters get two input cycles. In hand runs at ss the divider then counted 11, 15, 19 and 20
correctly up to 2.2 GHz.
