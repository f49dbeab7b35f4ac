# Flow: run time of the router's pin access

The first two runs of the flow took 15 and 25 minutes on one core for about 1,000 cells. Each pin-access pass of the
installed OpenROAD took about 3.6 minutes, and the flow makes one in global routing and one in detailed routing. In
the 25-minute run the router's antenna repair added a diode, which cost a third pass and a second routing, and the
router spent almost 6 minutes in its stubborn-tile iteration.

The detailed router is now given one access point a pin (`-min_access_points 1` in DETAILED_ROUTE_ARGS, with the
flow's default arguments otherwise), which cut its pass to about 1.3 minutes, and the placement density went from
0.55 to 0.45. The router then converged in four iterations with no antenna repair, and the run took 9.6 minutes
(`signoff sim signoff/gorset.toml flow`). The pass in global routing still takes its 3.6 minutes, because the flow
gives `pin_access` no such option there.
