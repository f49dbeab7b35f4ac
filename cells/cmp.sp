* StrongARM comparator with input RC and NOR output latch, evaluates while clk is low
.subckt cmp clk inp inn q qb vdd vss

* evaluate phase is the low half of clk
xckp cke clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckn cke clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input RC on both sides: the gate charge drawn at the start of evaluation then kicks both
* gates equally, and the filter takes the reference-rate ripple off vcap
xrip inp gp vss sky130_fd_pr__res_high_po w=0.35 l=40
xrin inn gn vss sky130_fd_pr__res_high_po w=0.35 l=40
xcip gp vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcin gn vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* tail
xtail tail cke vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair: lvt so it still conducts with 0.6 V at the gates at ff and -40 C
* 8 um by 0.5 um a side, large for matching
xinp dp gp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn dn gn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regeneration, near minimum for speed
xrnp xp xn dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnn xn xp dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpp xp xn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpn xn xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
xpcxp xp cke vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpcxn xn cke vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpcdp dp cke vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpcdn dn cke vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output latch: equal inverters give xp and xn the same load whatever the latch holds,
* which a latch driven straight from xp and xn does not (it gave a few mV of hysteresis)
xsip sp xp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsin sp xp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnp sn xn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsnn sn xn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR latch: sp sets q, sn sets qb, both low holds
xq1p qm sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xq2p q qb qm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xq1n q sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1p qbm sp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xb2p qb q qbm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xb1n qb sp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load
cw1 cke vss 2f
cw2 xp vss 1f
cw3 xn vss 1f
cw4 q vss 2f
cw5 qb vss 2f
.ends cmp
