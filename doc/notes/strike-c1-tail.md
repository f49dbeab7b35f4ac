# Deposits that land on C1

In the node table (`doc/strikes.md`), 100 fC on vcap, the hold divider's switch nodes, a C1 unit's bottom plate or
an R2 leg that is on displaced the output by only 2 to 37 ps, yet none came back within 5 % of its peak in 20
cycles. The charge sits on C1 and leaves only through the loop, with the filter zero's time constant R2 C1 (about 21
reference cycles at N = 20). The recovery rule is relative to the peak, so a small peak is held to a few ps, which
this tail cannot reach in 20 cycles. The off R2 and C2 legs pass just inside it (18 and 19 cycles) for the same
reason. We have not changed the filter for this: the zero sets the loop's phase margin. The row stays in
`signoff/pending` as strike-c1-tail.
