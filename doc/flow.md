# The logic's layout flow

The control logic (`rtl/`, top `gorset_ctrl`) goes from its SystemVerilog through the stock OpenROAD flow on
sky130hd to a routed block, by `flow/run.py` with `flow/config.mk` and `flow/gorset_ctrl.sdc`. The die is 181.6 µm
square, with the core placed at 30 % utilisation (36 % once the tree and the repair buffers are in), ref at 50 MHz
on `clk`, and fb clocked at 200 MHz, above the 175 MHz it can reach during band search at N = 10. The flow repairs
the slow (ss, 100 °C, 1.60 V) and the fast (ff, -40 °C, 1.95 V) libraries together with a 5 % early and late derate
on cells and nets and a 0.1 ns hold and setup margin, and the final slack is then read from the routed layout with
the flow's own extraction, in one session for each corner.

| Figure | Limit | Value |
|---|---|---|
| Routing, antenna and unrouted-net violations | 0 | 0 |
| Worst setup slack, slow corner, ns | at least 0 | 0.309 |
| Worst hold slack, slow corner, ns | at least 0 | 0.594 |
| Worst setup slack, fast corner, ns | at least 0 | 2.885 |
| Worst hold slack, fast corner, ns | at least 0 | 0.146 |

These figures come from the routed layout in the run of `signoff sim signoff/gorset.toml flow --corner tt --out
build/signoff/flow`, which took 573 s of wall time and 537 s of CPU on one core of a shared machine. The slow
corner's setup slack is set by fb's 9-bit count, a chain of half adders that must settle within one 5 ns fb
period. `make flow` runs the same script into `build/flow`, and gave the same figures in 595 s of wall time and
554 s of CPU.
