* Constant-gm bias with start-up and enable
.subckt bias en ibn ibp vdd vss

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core: 1x diode, 4x with degeneration, about 10 uA a branch (Rs length sets it)
* pfets stay at L = 0.5 um because pfet_01v8 reaches |Vth| near 1 V from L = 0.25 um up,
* which leaves too little headroom at 1.71 V for anything longer
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 pb nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs ns vss vss sky130_fd_pr__res_high_po w=0.69 l=14

* outputs, 2x the branch current, same lengths as the core for matching
xmpo ibp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmno ibn nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up: st sits high while nb is dead and pulls pb down; the weak pull-up is two L = 8 um
* devices in series, because the single L = 20 um device has no valid model bin at ss
xms1 pb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2a st enb sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2b sp enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3 st nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* shutdown
xmoffp pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffn nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffs st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load
cw1 pb vss 3f
cw2 nb vss 3f
.ends bias
