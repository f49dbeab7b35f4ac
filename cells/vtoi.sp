* Control voltage to ring bias: ring current (vc + v0)/Rv with v0 = 0.51 vdd, clamped above the window
.subckt vtoi vc en ibias vbp vbn vdd vss

* enable
Xen1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* references from one string: v0 = 0.51 vdd for the converter, vcl = 0.69 vdd for the clamp
* The top resistor is split at vcl 1 um short of its old 45 um, which pays for the extra pair of contacts,
* so v0 keeps its ratio within 0.01 %.
Xdiv1 divtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdiv0 divtop vcl vss sky130_fd_pr__res_high_po w=0.35 l=27.9
XRdiv1 vcl v0 vss sky130_fd_pr__res_high_po w=0.35 l=16.1
XRdiv2 v0 vss vss sky130_fd_pr__res_high_po w=0.35 l=48

* tail mirror of the bias cell's 20 uA
* W/L = 18 keeps the tails in weak inversion and in saturation with pair 1's tail only 0.1 V above vss at the
* window's bottom at ss; the old tails ran in triode there and pair 1 lost current. L = 1 um keeps the gate
* load on ibias small, since 2 um long tails delayed vtoi's start after the bias cell by 10 ns.
Xtd ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xtoff ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt1 src1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58   $ 22.5 uA
Xt2 src2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58   $ 22.5 uA
Xt3 src3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58   $ 22.5 uA, so the clamp pair alone can match pair 1

* input pairs: a against vc and a against v0, summed on two diodes, force a = (vc + v0)/2
* About 3.9 kohm on each side widens the pairs, so pair 1 steers fully only 0.24 vdd or more from v0.
* 22.5 uA a pair, against 15 uA, took the amplifier's share of the jitter estimate below its old figure.
Xa1 pa a s11 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ W/L = 16 lifts the sources for the tails; short, so a sees a small gate load
Xa2 pb vc s12 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR11 s11 src1 vss sky130_fd_pr__res_high_po w=0.35 l=3
XR12 s12 src1 vss sky130_fd_pr__res_high_po w=0.35 l=3
Xa3 pa a s21 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xa4 pb v0 s22 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR21 s21 src2 vss sky130_fd_pr__res_high_po w=0.35 l=3
XR22 s22 src2 vss sky130_fd_pr__res_high_po w=0.35 l=3

* clamp pair: a's side conducts only near vcl, so with vc at the rail a stops near 0.64 vdd
Xa5 pa a src3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ weak inversion for a sharp knee; its offset only moves the clamp
Xa6 vdd vcl src3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding into vbp
* The pairs' drains sit on pfet diodes near vdd - 0.7 V. Drawn straight from vbp, 0.45 to 0.6 V, they put the
* vc device in triode at the window's top once the tails were given headroom at its bottom.
Xd1 pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ small, for folding poles well above the crossover
Xp1 vbp pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2 nd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1 nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4 um2: at 2/0.5 this mirror was the amplifier's largest flicker source
Xn2 vbp nd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* converter, about 90 uA at mid-window
* Rv is about 10.3 kohm at 1.41 um, because the kit draws no 1 um res_high_po; 43.5 um long takes back the
* frequency that the wider Xcp adds at code 0
Xcv a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRv a vss vss sky130_fd_pr__res_high_po w=1.41 l=43.5

* pull-down bias, ring pull-downs run at about twice the pull-up current
* 6.4 um, not 6: with the wider linear range vbp falls further at ss, -40 C and 1.71 V, and clkbuf stopped at code 0
* from 0.60 VDD up; the stronger pull-down deepens the ring's low level (doc/notes/ring-stall-cold.md)
Xcp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.3 ad=1.856 as=1.856 pd=13.38 ps=13.38
Xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* disable
Xoff1 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff2 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff3 nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decoupling against ring kickback, also the amplifier's dominant pole
Xdc1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ 196 um2 for about 65 deg of margin against the folding poles
Xdc2 vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw1 vbp vss 10f   $ wire load
Cw2 vbn vss 10f   $ wire load
.ends vtoi
