* a parameter with no value
.subckt cell a y vdd vss
X0 y a vdd vdd sky130_fd_pr__pfet_01v8 ad= w=1 l=0.3
.ends cell
