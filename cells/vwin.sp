* Window ladder and vc hold buffer
.subckt vwin vh vl vmid vsh vsl hold vc vdd vss

* ladder: ten equal units of about 6.2 kOhm, taps at 4, 5 and 6 units from vss, and the
* middle units split 9:1 for the step taps at 0.49 and 0.51 vdd
xr1 vss t1 vss sky130_fd_pr__res_high_po w=0.69 l=12
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=0.69 l=12
xr3 t2 t3 vss sky130_fd_pr__res_high_po w=0.69 l=12
xr4 t3 vl vss sky130_fd_pr__res_high_po w=0.69 l=12
xr5a vl vsl vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xr5b vsl vmid vss sky130_fd_pr__res_high_po w=0.69 l=1.2
xr6a vmid vsh vss sky130_fd_pr__res_high_po w=0.69 l=1.2
xr6b vsh vh vss sky130_fd_pr__res_high_po w=0.69 l=10.8
xr7 vh t7 vss sky130_fd_pr__res_high_po w=0.69 l=12
xr8 t7 t8 vss sky130_fd_pr__res_high_po w=0.69 l=12
xr9 t8 t9 vss sky130_fd_pr__res_high_po w=0.69 l=12
xr10 t9 vdd vss sky130_fd_pr__res_high_po w=0.69 l=12

* bypass: holds the taps against comparator kickback
xcvh vh vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcvl vl vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcvm vmid vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* hold enable
xhip holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhin holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold divider: a low-impedance copy of the vmid tap, switched at the rails so it draws
* current only while hold is high. R2*C1 of the filter dominates the settling, so the
* Thevenin resistance is kept near 0.4 kOhm. The rail switches are wide, and sized 5:1, so
* that the difference of their drops moves vc by under 3 mV at every corner.
xhsp hp holdb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=30 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhra hp hm vss sky130_fd_pr__res_high_po w=5.73 l=12
xhrb hm hn vss sky130_fd_pr__res_high_po w=5.73 l=12
xhsn hn hold vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hold switch: a second off device in series with each rail switch, to keep leakage off vc
xswn hm hold vc vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswp hm holdb vc vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire load
cw1 hp vss 5f
cw3 hn vss 5f
cw4 hm vss 5f
cw2 vmid vss 3f
.ends vwin
