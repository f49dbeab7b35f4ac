* Output clock buffer with a separate prescaler tap

.subckt clkbuf in out tap vdd vss

* input inverter, the only load on the ring node
* pfet 2.4 um against nfet 0.9 um puts the switching point near vdd/2, so the ring's slow edges are
* cut near their middle. The duty cycle still moves with temperature.
Xi1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xi2 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38

* main chain to the 100 fF output, fanout about 3 a stage
* pfets 2.4 to 2.7 times the nfets for matched rise and fall
Xm1 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xm2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xm3 out n2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xm4 out n2 vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58

* prescaler tap, its own two stages so the output load never reaches the prescaler clock
Xt1 t1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xt2 t1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt3 tap t1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xt4 tap t1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire load
Cw1 n1 vss 2f
Cw2 n2 vss 2f
Cw3 tap vss 3f

.ends clkbuf
