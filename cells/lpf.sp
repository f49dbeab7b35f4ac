* Loop filter with R2 and C2 set by icp and C1 by cth
.subckt lpf vc vcap icp4 icp3 icp2 icp1 icp0 cth9 cth8 cth7 cth6 cth5 cth4 cth3 cth2 cth1 cth0 vdd vss

* R2 falls as 1/N while C1 and C2 grow as N, so R2*C1 and R2*C2 are the same at every ratio. C2 follows
* N too, so the R2*C2 pole stays at the same multiple of the crossover at N = 10 as at N = 20.
* R2 and C1 are sized for the pump's gain at lock, the down current vc/R1 times 0.88 to 1.00, so that the
* model's least crossover and greatest bandwidth sit about equally inside their rows at the three corners
* (doc/notes/model-pump-charge.md). The switches of the R2 legs were sized for legs 0.52 times as long.

* icp complements, minimum size (static)
xi0p icpb0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi0n icpb0 icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p icpb1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n icpb1 icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p icpb2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n icpb2 icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p icpb3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi3n icpb3 icp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4p icpb4 icp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi4n icpb4 icp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* R2 legs, 151.1 kOhm / weight with the switch; each resistor is 0.1 x 137.4 kOhm / weight longer than
* the legs it replaced, at about 0.91 kOhm/um
* Both ends of a leg sit anywhere from 0.6 to 1.2 V, where a gate is weakest, so the switch is a wide
* lvt gate (under 5% of the leg at ss) and the resistor is shortened by its typical resistance.
xr0 vc rl0 vss sky130_fd_pr__res_high_po w=0.35 l=150.36
xs0n rl0 icp0 vcap vss sky130_fd_pr__nfet_01v8_lvt w=1.19 l=0.15 ad=0.3451 as=0.3451 pd=2.96 ps=2.96
xs0p rl0 icpb0 vcap vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.15 ad=1.38 as=1.38 pd=10.1 ps=10.1
xr1 vc rl1 vss sky130_fd_pr__res_high_po w=0.35 l=74.70
xs1n rl1 icp1 vcap vss sky130_fd_pr__nfet_01v8_lvt w=2.38 l=0.15 ad=0.6902 as=0.6902 pd=5.34 ps=5.34
xs1p rl1 icpb1 vcap vdd sky130_fd_pr__pfet_01v8 w=9.52 l=0.15 ad=2.761 as=2.761 pd=19.62 ps=19.62
xr2 vc rl2 vss sky130_fd_pr__res_high_po w=0.35 l=36.88
xs2n rl2 icp2 vcap vss sky130_fd_pr__nfet_01v8_lvt w=4.76 l=0.15 ad=1.38 as=1.38 pd=10.1 ps=10.1
xs2p rl2 icpb2 vcap vdd sky130_fd_pr__pfet_01v8 w=19.04 l=0.15 ad=5.522 as=5.522 pd=38.66 ps=38.66
xr3 vc rl3 vss sky130_fd_pr__res_high_po w=0.35 l=17.97
xs3n rl3 icp3 vcap vss sky130_fd_pr__nfet_01v8_lvt w=9.52 l=0.15 ad=2.761 as=2.761 pd=19.62 ps=19.62
xs3p rl3 icpb3 vcap vdd sky130_fd_pr__pfet_01v8 w=38.08 l=0.15 ad=11.04 as=11.04 pd=76.74 ps=76.74
xr4 vc rl4 vss sky130_fd_pr__res_high_po w=0.35 l=8.50
xs4n rl4 icp4 vcap vss sky130_fd_pr__nfet_01v8_lvt w=19.04 l=0.15 ad=5.522 as=5.522 pd=38.66 ps=38.66
xs4p rl4 icpb4 vcap vdd sky130_fd_pr__pfet_01v8 w=76.16 l=0.15 ad=22.09 as=22.09 pd=152.9 ps=152.9

* C1 fixed part, ten units of 3.6 pF
xcf0 vcap vss sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xcf1 vcap vss sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xcf2 vcap vss sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xcf3 vcap vss sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xcf4 vcap vss sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xcf5 vcap vss sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xcf6 vcap vss sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xcf7 vcap vss sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xcf8 vcap vss sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xcf9 vcap vss sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24

* C1 thermometer units
* Each unit is switched at its bottom plate, where an nmos has full drive at any vcap. An idle unit keeps
* its bottom plate at vss through 1 MOhm, so it already holds vcap when it is switched in.
xct0 vcap cb0 sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xct0n cb0 cth0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt0 cb0 vss vss sky130_fd_pr__res_high_po w=0.35 l=1005
xct1 vcap cb1 sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xct1n cb1 cth1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt1 cb1 vss vss sky130_fd_pr__res_high_po w=0.35 l=1005
xct2 vcap cb2 sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xct2n cb2 cth2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt2 cb2 vss vss sky130_fd_pr__res_high_po w=0.35 l=1005
xct3 vcap cb3 sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xct3n cb3 cth3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt3 cb3 vss vss sky130_fd_pr__res_high_po w=0.35 l=1005
xct4 vcap cb4 sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xct4n cb4 cth4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt4 cb4 vss vss sky130_fd_pr__res_high_po w=0.35 l=1005
xct5 vcap cb5 sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xct5n cb5 cth5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt5 cb5 vss vss sky130_fd_pr__res_high_po w=0.35 l=1005
xct6 vcap cb6 sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xct6n cb6 cth6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt6 cb6 vss vss sky130_fd_pr__res_high_po w=0.35 l=1005
xct7 vcap cb7 sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xct7n cb7 cth7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt7 cb7 vss vss sky130_fd_pr__res_high_po w=0.35 l=1005
xct8 vcap cb8 sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xct8n cb8 cth8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt8 cb8 vss vss sky130_fd_pr__res_high_po w=0.35 l=1005
xct9 vcap cb9 sky130_fd_pr__cap_mim_m3_1 w=42.24 l=42.24
xct9n cb9 cth9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt9 cb9 vss vss sky130_fd_pr__res_high_po w=0.35 l=1005

* C2 legs, about C1 / 83 in binary steps from icp, switched and parked like the C1 units
* The switches are wide enough (about 50 ps with their leg at tt) that C2 still takes a fast deposit.
xc20 vc c2b0 sky130_fd_pr__cap_mim_m3_1 w=4.516 l=4.516
xc20n c2b0 icp0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2t0 c2b0 vss vss sky130_fd_pr__res_high_po w=0.35 l=1005
xc21 vc c2b1 sky130_fd_pr__cap_mim_m3_1 w=6.438 l=6.438
xc21n c2b1 icp1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2t1 c2b1 vss vss sky130_fd_pr__res_high_po w=0.35 l=1005
xc22 vc c2b2 sky130_fd_pr__cap_mim_m3_1 w=9.157 l=9.157
xc22n c2b2 icp2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2t2 c2b2 vss vss sky130_fd_pr__res_high_po w=0.35 l=1005
xc23 vc c2b3 sky130_fd_pr__cap_mim_m3_1 w=13.001 l=13.001
xc23n c2b3 icp3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2t3 c2b3 vss vss sky130_fd_pr__res_high_po w=0.35 l=1005
xc24 vc c2b4 sky130_fd_pr__cap_mim_m3_1 w=18.439 l=18.439
xc24n c2b4 icp4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr2t4 c2b4 vss vss sky130_fd_pr__res_high_po w=0.35 l=1005

* wire load
cw1 vc vss 10f
cw2 vcap vss 20f
.ends lpf
