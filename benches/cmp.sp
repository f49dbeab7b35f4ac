Gorset window: ladder taps, window and step comparators, offset, hold settling with the filter load
.include ../cells/cmp.sp
.include ../cells/vwin.sp
.options klu
.save v(vdd) v(vh) v(vl) v(vmid) v(vsh) v(vsl) v(qh) v(qhb) v(ql) v(qlb) v(qsh) v(qshb) v(qsl) v(qslb)
+ v(win) v(xh) v(xl) v(xsh) v(xsl) v(xhi.gp) v(xhi.gn) v(xsh.gp) v(xsh.gn) v(xsl.gp) v(xsl.gn) v(xlo.gp)
+ v(xlo.gn) v(vcap0) v(vc0) v(vmid0) v(vcap1) v(vc1) v(vmid1) i(vpw) i(vps) i(vph) i(vrm)

vdd vdd 0 {vdd}

* 50 MHz reference behind a kit inverter; clk falls at 10 ns + k * 20 ns
vrefb refb 0 pulse(0 {vdd} 10n 80p 80p 9.92n 20n)
xrip clk refb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrin clk refb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ladder and window comparators on one ammeter, step comparators on another, hold low
vpw vdd vdd_w 0
vps vdd vdd_s 0
rhold holdl 0 1k
xw vh vl vmid vsh vsl holdl vcap vdd_w 0 vwin
xhi clk vcap vh qh qhb vdd_w 0 cmp
xlo clk vl vcap ql qlb vdd_w 0 cmp
xsh clk vcap vsh qsh qshb vdd_s 0 cmp
xsl clk vsl vcap qsl qslb vdd_s 0 cmp

* logic inputs on the outputs
xl1p l1 qh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl1n l1 qh 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2p l2 qhb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl2n l2 qhb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3p l3 ql vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl3n l3 ql 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl4p l4 qlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl4n l4 qlb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl5p l5 qsh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl5n l5 qsh 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl6p l6 qshb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl6n l6 qshb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl7p l7 qsl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl7n l7 qsl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl8p l8 qslb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl8n l8 qslb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strobe windows and the expected outputs of the twelve 5 mV segments
vwin win 0 pwl(0 0 1.41u 0 1.4101u 1 1.61u 1 1.6101u 0 2.21u 0 2.2101u 1 2.41u 1 2.4101u 0
+ 3.01u 0 3.0101u 1 3.21u 1 3.2101u 0 3.81u 0 3.8101u 1 4.01u 1 4.0101u 0 4.61u 0 4.6101u 1 4.81u 1 4.8101u 0
+ 5.41u 0 5.4101u 1 5.61u 1 5.6101u 0 6.21u 0 6.2101u 1 6.41u 1 6.4101u 0 7.01u 0 7.0101u 1 7.21u 1 7.2101u 0
+ 7.81u 0 7.8101u 1 8.01u 1 8.0101u 0 8.61u 0 8.6101u 1 8.81u 1 8.8101u 0 9.41u 0 9.4101u 1 9.61u 1 9.6101u 0
+ 10.21u 0 10.2101u 1 10.41u 1 10.4101u 0)
vxh xh 0 pwl(0 0 0.8105u 0 0.8106u 1 1.6105u 1 1.6106u 0 2.4105u 0 2.4106u 1 3.2105u 1 3.2106u 0)
vxl xl 0 pwl(0 0 8.0105u 0 8.0106u 1 8.8105u 1 8.8106u 0 9.6105u 0 9.6106u 1 10.4105u 1 10.4106u 0)
vxsh xsh 0 pwl(0 0 0.8105u 0 0.8106u 1 3.2105u 1 3.2106u 0 4.0105u 0 4.0106u 1 4.8105u 1 4.8106u 0)
vxsl xsl 0 pwl(0 0 6.4105u 0 6.4106u 1 7.2105u 1 7.2106u 0 8.0105u 0 8.0106u 1 10.4105u 1 10.4106u 0)

* test input: one tap plus d, behind 2 kOhm into 12 pF (one C1 unit's worth)
* 0.8 us at vmid, then 0.8 us each at vh+5m, vh-5m, vh+5m, vsh-5m, vsh+5m, vsh-5m, vsl+5m, vsl-5m,
* vsl+5m, vl-5m, vl+5m, vl-5m, then 1.5 us ramps across each tap at 0.16 mV a cycle: vh and vsh
* rising, vsl and vl falling
vah sah 0 pwl(0 0 0.8u 0 0.801u 1 3.2u 1 3.201u 0 10.4u 0 10.401u 1 11.9u 1 11.901u 0)
vash sash 0 pwl(0 0 3.2u 0 3.201u 1 5.6u 1 5.601u 0 11.9u 0 11.901u 1 13.4u 1 13.401u 0)
vasl sasl 0 pwl(0 0 5.6u 0 5.601u 1 8u 1 8.001u 0 13.4u 0 13.401u 1 14.9u 1 14.901u 0)
val sal 0 pwl(0 0 8u 0 8.001u 1 10.4u 1 10.401u 0 14.9u 0 14.901u 1)
vam sam 0 pwl(0 1 0.8u 1 0.801u 0)
vd sd 0 pwl(0 0 0.8u 0 0.801u 5m 1.6u 5m 1.601u -5m 2.4u -5m 2.401u 5m 3.2u 5m 3.201u -5m 4u -5m
+ 4.001u 5m 4.8u 5m 4.801u -5m 5.6u -5m 5.601u 5m 6.4u 5m 6.401u -5m 7.2u -5m 7.201u 5m 8u 5m
+ 8.001u -5m 8.8u -5m 8.801u 5m 9.6u 5m 9.601u -5m 10.4u -5m 10.401u -6m 11.9u 6m 11.901u -6m
+ 13.4u 6m 13.401u 6m 14.9u -6m 14.901u 6m 16.4u -6m)
bsig sig 0 v = v(sah)*v(vh) + v(sash)*v(vsh) + v(sasl)*v(vsl) + v(sal)*v(vl) + v(sam)*v(vmid) + v(sd)
xrs sig vcap 0 sky130_fd_pr__res_high_po w=1.41 l=8
xcs vcap 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3

* hold from either rail into the loop filter at N = 20: C2 1.2 pF, R2 8.65 kOhm, C1 48 pF
* The hold divider drives vcap, as at the top level.
vhold holdr 0 pulse(0 {vdd} 0.2u 80p 80p 20u 40u)
rhr holdr holdp 1k
vph vdd vdd_h 0
xh0 vh0 vl0 vmid0 vsh0 vsl0 holdp vcap0 vdd_h 0 vwin
xc20 vc0 0 sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
xr20 vc0 vcap0 0 sky130_fd_pr__res_high_po w=1.41 l=36.4
xc10a vcap0 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xc10b vcap0 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xc10c vcap0 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xc10d vcap0 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xh1 vh1 vl1 vmid1 vsh1 vsl1 holdp vcap1 vdd 0 vwin
xc21 vc1 0 sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
xr21 vc1 vcap1 0 sky130_fd_pr__res_high_po w=1.41 l=36.4
xc11a vcap1 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xc11b vcap1 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xc11c vcap1 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xc11d vcap1 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
.ic v(vc0)=0 v(vcap0)=0 v(vc1)={vdd} v(vcap1)={vdd}

* hold source resistance: output forced 50 mV below, then 50 mV above vdd/2
xh2 vh2 vl2 vmid2 vsh2 vsl2 holdp vr2 vdd 0 vwin
vrm vrs vr2 0
vrt vrs 0 pwl(0 {vdd/2 - 0.05} 5u {vdd/2 - 0.05} 5.01u {vdd/2 + 0.05})

.control
set num_threads=1
* gear, because with trap the latch rang as it regenerated and flipped decisions taken
* 10 mV from the tap at ss and -40 C
option method=gear
tran 20p 16.4u 0 0.4n

* taps
meas tran vh_v avg v(vh) from=0.5u to=0.8u
meas tran vl_v avg v(vl) from=0.5u to=0.8u
meas tran vmid_v avg v(vmid) from=0.5u to=0.8u
meas tran vsh_v avg v(vsh) from=0.5u to=0.8u
meas tran vsl_v avg v(vsl) from=0.5u to=0.8u
meas tran vdd_v avg v(vdd) from=0.5u to=0.8u
let vh_pct = 100*vh_v/vdd_v
let vl_pct = 100*vl_v/vdd_v
let vmid_pct = 100*vmid_v/vdd_v
let vsh_pct = 100*vsh_v/vdd_v
let vsl_pct = 100*vsl_v/vdd_v
let half = vdd_v/2

* offset: gate difference just before the clock edge that first flips each comparator on its ramp
meas tran th when v(qh)=$&half rise=1 from=10.4u to=11.9u
meas tran tsh when v(qsh)=$&half rise=1 from=11.9u to=13.4u
meas tran tsl when v(qsl)=$&half rise=1 from=13.4u to=14.9u
meas tran tl when v(ql)=$&half rise=1 from=14.9u to=16.4u
let eh = 10n + floor((th - 10n)/20n)*20n - 0.3n
let esh = 10n + floor((tsh - 10n)/20n)*20n - 0.3n
let esl = 10n + floor((tsl - 10n)/20n)*20n - 0.3n
let el = 10n + floor((tl - 10n)/20n)*20n - 0.3n
meas tran dh1 find v(xhi.gp) at=$&eh
meas tran dh2 find v(xhi.gn) at=$&eh
meas tran dsh1 find v(xsh.gp) at=$&esh
meas tran dsh2 find v(xsh.gn) at=$&esh
meas tran dsl1 find v(xsl.gp) at=$&esl
meas tran dsl2 find v(xsl.gn) at=$&esl
meas tran dl1 find v(xlo.gp) at=$&el
meas tran dl2 find v(xlo.gn) at=$&el
let offset_hi_mv = (dh1 - dh2)*1e3
let offset_lo_mv = (dl1 - dl2)*1e3
let offset_step_hi_mv = (dsh1 - dsh2)*1e3
let offset_step_lo_mv = (dsl1 - dsl2)*1e3
let offset_mv = abs(offset_hi_mv)
if abs(offset_lo_mv) gt offset_mv
  let offset_mv = abs(offset_lo_mv)
end
let step_offset_mv = abs(offset_step_hi_mv)
if abs(offset_step_lo_mv) gt step_offset_mv
  let step_offset_mv = abs(offset_step_lo_mv)
end

* power at 50 MHz, hold low: ladder with the window pair, and the step pair alone
meas tran ipw avg i(vpw) from=0.8u to=10.4u
meas tran ips avg i(vps) from=0.8u to=10.4u
let power_uw = ipw*vdd_v*1e6
let step_power_uw = ips*vdd_v*1e6

* hold: last time either node of either filter is more than 5 mV from vmid
let e0 = abs(v(vcap0) - v(vmid0))
let f0 = abs(v(vc0) - v(vmid0))
let e1 = abs(v(vcap1) - v(vmid1))
let f1 = abs(v(vc1) - v(vmid1))
meas tran s0 when e0=5m cross=last
meas tran s1 when f0=5m cross=last
meas tran s2 when e1=5m cross=last
meas tran s3 when f1=5m cross=last
let hold_settle_us = s0
if s1 gt hold_settle_us
  let hold_settle_us = s1
end
if s2 gt hold_settle_us
  let hold_settle_us = s2
end
if s3 gt hold_settle_us
  let hold_settle_us = s3
end
let hold_settle_us = (hold_settle_us - 0.2u)*1e6
meas tran r0 find e0 at=9.7u
meas tran r1 find e1 at=9.7u
let hold_error_mv = r0*1e3
if r1 gt r0
  let hold_error_mv = r1*1e3
end
meas tran iph avg i(vph) from=9.3u to=9.7u
let hold_power_uw = iph*vdd_v*1e6

* hold source resistance from the two forced points
meas tran irl avg i(vrm) from=4.5u to=5u
meas tran irh avg i(vrm) from=9.5u to=10u
let hold_r_ohm = 0.1/(irh - irl)

print vh_v vl_v vmid_v vsh_v vsl_v vh_pct vl_pct vmid_pct vsh_pct vsl_pct
print offset_hi_mv offset_lo_mv offset_step_hi_mv offset_step_lo_mv offset_mv step_offset_mv
print power_uw step_power_uw
print hold_settle_us hold_error_mv hold_power_uw hold_r_ohm

* decisions: 1 ns strobes 3 ns after and 4 ns before each update, in the last ten cycles of
* each segment, against the expected outputs; window pair and step pair counted apart
* The strobes are computed on a 20 ps grid rather than driven by sources, because the sources'
* edges cost about a third of the run's time points. This comes last, since linearize leaves
* its own plot current.
set threshold = $&half
linearize v(qh) v(qhb) v(ql) v(qlb) v(qsh) v(qshb) v(qsl) v(qslb) v(win) v(xh) v(xl) v(xsh) v(xsl)
let bh = v(qh) gt $threshold
let bhb = v(qhb) gt $threshold
let bl = v(ql) gt $threshold
let blb = v(qlb) gt $threshold
let bsh = v(qsh) gt $threshold
let bshb = v(qshb) gt $threshold
let bsl = v(qsl) gt $threshold
let bslb = v(qslb) gt $threshold
let phase = time - 20n*floor(time/20n)
let strobe = ((phase gt 13.01n)*(phase lt 14.01n) + (phase gt 6.01n)*(phase lt 7.01n))*v(win)
let wrong_w = strobe*(abs(bh - v(xh)) + abs(bhb - 1 + v(xh)) + abs(bl - v(xl)) + abs(blb - 1 + v(xl)))
let wrong_s = strobe*(abs(bsh - v(xsh)) + abs(bshb - 1 + v(xsh)) + abs(bsl - v(xsl)) + abs(bslb - 1 + v(xsl)))
meas tran wrong_w_int integ wrong_w from=0 to=10.5u
meas tran wrong_s_int integ wrong_s from=0 to=10.5u
meas tran strobe_int integ strobe from=0 to=10.5u
let strobes = 240
let checks = 8*strobes
let cmp_errors = floor(strobes*wrong_w_int/strobe_int + 0.5)
let step_errors = floor(strobes*wrong_s_int/strobe_int + 0.5)
print cmp_errors step_errors checks

* CPU of this run, read by ps from ngspice's own process id ($$ in a control block)
set pid = $$
shell ps --no-headers -o cputimes -p $pid | xargs -r echo cpu_s "="
.endc
.end
