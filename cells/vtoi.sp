* Control voltage to ring bias: ring current (vc + v0)/Rv with v0 = 0.51 vdd, clamped above the window
.subckt vtoi vc en ibias vbp vbn vdd vss

* enable
Xen1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* offset reference, v0 = 0.51 vdd from a ratio of two equal-width resistors
Xdiv1 divtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdiv1 divtop v0 vss sky130_fd_pr__res_high_po w=0.35 l=45
XRdiv2 v0 vss vss sky130_fd_pr__res_high_po w=0.35 l=48

* tail mirror of the bias cell's 20 uA
Xtd ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtoff ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* difference amplifier: two pairs on one load force a = (vc + v0)/2
* The pairs saturate 0.2 V outside the window, which is the clamp on the ring current.
* Tails at 3/4 of the diode: with a full copy the pairs steered 0.27 V at ss and code 255 ran 30 % over its
* window-top frequency with vc at the rail. Their drains sit 0.1 to 0.2 V above vss, so they also run in triode.
Xt1 src1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xt2 src2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xa1 load a src1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa2 vbp vc src1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa3 load a src2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa4 vbp v0 src2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl1 load load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl2 vbp load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* converter, about 90 uA at mid-window
* Rv is about 10.1 kohm at 1.41 um, because the kit draws no 1 um res_high_po
Xcv a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRv a vss vss sky130_fd_pr__res_high_po w=1.41 l=42.75

* pull-down bias, ring pull-downs run at twice the pull-up current
Xcp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* disable
Xoff1 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff2 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling against ring kickback, also the amplifier's dominant pole
Xdc1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdc2 vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw1 vbp vss 10f   $ wire load
Cw2 vbn vss 10f   $ wire load
.ends vtoi
