* Window ladder with step taps, and the vmid hold divider
.subckt vwin vh vl vmid vsh vsl hold vc vdd vss

* ladder: 100 equal units of about 620 Ohm, taps at 40, 49, 50, 51 and 60 units from vss
* Every unit is the same device, so a tap is a count of units. Pieces of unequal length would
* not work, because the contact heads do not scale with length and drift apart from the body over
* process and temperature. w = 2.85 keeps each unit to about 0.6% mismatch.
* vss to vl
xr1 vss t1 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr3 t2 t3 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr4 t3 t4 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr5 t4 t5 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr6 t5 t6 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr7 t6 t7 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr8 t7 t8 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr9 t8 t9 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr10 t9 t10 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr11 t10 t11 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr12 t11 t12 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr13 t12 t13 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr14 t13 t14 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr15 t14 t15 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr16 t15 t16 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr17 t16 t17 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr18 t17 t18 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr19 t18 t19 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr20 t19 t20 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr21 t20 t21 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr22 t21 t22 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr23 t22 t23 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr24 t23 t24 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr25 t24 t25 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr26 t25 t26 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr27 t26 t27 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr28 t27 t28 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr29 t28 t29 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr30 t29 t30 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr31 t30 t31 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr32 t31 t32 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr33 t32 t33 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr34 t33 t34 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr35 t34 t35 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr36 t35 t36 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr37 t36 t37 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr38 t37 t38 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr39 t38 t39 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr40 t39 vl vss sky130_fd_pr__res_high_po w=2.85 l=4.2
* vl to vh
xr41 vl t41 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr42 t41 t42 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr43 t42 t43 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr44 t43 t44 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr45 t44 t45 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr46 t45 t46 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr47 t46 t47 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr48 t47 t48 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr49 t48 vsl vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr50 vsl vmid vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr51 vmid vsh vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr52 vsh t52 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr53 t52 t53 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr54 t53 t54 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr55 t54 t55 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr56 t55 t56 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr57 t56 t57 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr58 t57 t58 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr59 t58 t59 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr60 t59 vh vss sky130_fd_pr__res_high_po w=2.85 l=4.2
* vh to vdd
xr61 vh t61 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr62 t61 t62 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr63 t62 t63 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr64 t63 t64 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr65 t64 t65 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr66 t65 t66 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr67 t66 t67 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr68 t67 t68 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr69 t68 t69 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr70 t69 t70 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr71 t70 t71 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr72 t71 t72 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr73 t72 t73 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr74 t73 t74 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr75 t74 t75 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr76 t75 t76 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr77 t76 t77 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr78 t77 t78 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr79 t78 t79 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr80 t79 t80 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr81 t80 t81 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr82 t81 t82 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr83 t82 t83 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr84 t83 t84 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr85 t84 t85 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr86 t85 t86 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr87 t86 t87 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr88 t87 t88 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr89 t88 t89 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr90 t89 t90 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr91 t90 t91 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr92 t91 t92 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr93 t92 t93 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr94 t93 t94 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr95 t94 t95 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr96 t95 t96 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr97 t96 t97 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr98 t97 t98 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr99 t98 t99 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr100 t99 vdd vss sky130_fd_pr__res_high_po w=2.85 l=4.2

* tap bypass against comparator kickback
xcvh vh vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcvsh vsh vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcvm vmid vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcvsl vsl vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcvl vl vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* hold enable
xhip holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhin holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold divider, switched at the rails and drawing current only while hold is high
* The output carries resistors alone, no junction, and is wired to vcap, where the hold settles as
* R*C1 without R2 in series. Each 16 kOhm leg isolates its switch node as R1 does in the pump: a
* strike there is clamped by the node's junctions, and only what flows through the leg reaches the
* filter. To keep both nodes small, the legs are 1.41 um wide and the pmos has two fingers on one
* drain, and each node carries an n and a p junction so that either polarity is clamped.
* The switches are 16:3.8 (p:n) to centre the output on vdd/2 over temperature.
xhsp hp holdb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xhcn hp hold vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhra hp vc vss sky130_fd_pr__res_high_po w=1.41 l=68.2
xhrb vc hn vss sky130_fd_pr__res_high_po w=1.41 l=68.2
xhsn hn hold vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
xhcp hn holdb vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load
cw1 hp vss 2f
cw2 hn vss 2f
cw3 vc vss 3f
cw4 vmid vss 3f
.ends vwin
