* three fingers of one pull-up, one drawn the other way round, a lone switch and a capacitor
.subckt cell a y vdd vss
X0 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=1 l=0.3
X1 vdd a y vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=5 as=0.2 ps=2 w=1 l=0.3
X2 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=1 l=0.3
X3 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.42 l=0.15
X4 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
C0 y vss 1.5e-15
.ends cell
