* Hardened and plain pump currents against vc at N = 20, 15 and 10
.include ../cells/vcp.sp
.include ../cells/cpplain.sp
.options klu
.save v(vdd) i(vhs) i(vps)

vdd vdd 0 {vdd}

* plain pump's ibias from a pmos mirror whose reference is a 20 uA source, as in the pump bench
xbm1 bref bref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibref bref 0 20u

* both pumps with vc forced and the inputs set from the control block
vforce vcf 0 0.9
vsu su 0 {vdd}
vsub sub 0 0
vsd sd 0 0
vsdb sdb 0 {vdd}
vs4 s4 0 {vdd}
vs3 s3 0 0
vs2 s2 0 {vdd}
vs1 s1 0 0
vs0 s0 0 0
xhs su sub sd sdb vdd s4 s3 s2 s1 s0 hs shs vdd 0 vcp
vhs vcf hs 0
xps su sub sd sdb s4 s3 s2 s1 s0 ibs ps vdd 0 cpplain
vps vcf ps 0
xbm3 ibs bref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1

* up current against vc at N = 20
* The sweeps run past 1.08 V, because a measure at a sweep's last point falls outside it and fails.
dc vforce 0.72 1.26 0.18
let vv = v(vdd)[0]
meas dc iu find i(vhs) at=0.9
meas dc iu_lo find i(vhs) at=0.72
meas dc iu_hi find i(vhs) at=1.08
meas dc ipu find i(vps) at=0.9
let hard_up_ua = -1e6*iu
let hard_up_lo_ua = -1e6*iu_lo
let hard_up_hi_ua = -1e6*iu_hi
let plain_up_ua = -1e6*ipu
print hard_up_ua hard_up_lo_ua hard_up_hi_ua plain_up_ua

* down at N = 20
alter vsu dc = 0
alter vsub dc = vv
alter vsd dc = vv
alter vsdb dc = 0
dc vforce 0.72 1.26 0.18
let vv = v(vdd)[0]
meas dc id find i(vhs) at=0.9
meas dc id_lo find i(vhs) at=0.72
meas dc id_hi find i(vhs) at=1.08
meas dc ipd find i(vps) at=0.9
let hard_dn_ua = 1e6*id
let hard_dn_lo_ua = 1e6*id_lo
let hard_dn_hi_ua = 1e6*id_hi
let plain_dn_ua = 1e6*ipd
let hard_mismatch_pct = 200*(dc1.hard_up_ua - hard_dn_ua)/(dc1.hard_up_ua + hard_dn_ua)
let plain_mismatch_pct = 200*(dc1.plain_up_ua - plain_dn_ua)/(dc1.plain_up_ua + plain_dn_ua)
print hard_dn_ua hard_dn_lo_ua hard_dn_hi_ua plain_dn_ua hard_mismatch_pct plain_mismatch_pct

* down and up at N = 10
alter vs4 dc = 0
alter vs3 dc = vv
alter vs2 dc = 0
alter vs1 dc = vv
dc vforce 0.72 1.26 0.18
let vv = v(vdd)[0]
meas dc id10 find i(vhs) at=0.9
meas dc id10_lo find i(vhs) at=0.72
meas dc id10_hi find i(vhs) at=1.08
let hard_dn_n10_ua = 1e6*id10
let hard_dn_n10_lo_ua = 1e6*id10_lo
let hard_dn_n10_hi_ua = 1e6*id10_hi
print hard_dn_n10_ua hard_dn_n10_lo_ua hard_dn_n10_hi_ua
alter vsu dc = vv
alter vsub dc = 0
alter vsd dc = 0
alter vsdb dc = vv
dc vforce 0.72 1.26 0.18
let vv = v(vdd)[0]
meas dc iu10 find i(vhs) at=0.9
meas dc iu10_lo find i(vhs) at=0.72
meas dc iu10_hi find i(vhs) at=1.08
let hard_up_n10_ua = -1e6*iu10
let hard_up_n10_lo_ua = -1e6*iu10_lo
let hard_up_n10_hi_ua = -1e6*iu10_hi
print hard_up_n10_ua hard_up_n10_lo_ua hard_up_n10_hi_ua

* up and down at N = 15, where every slice but the largest is on
alter vs2 dc = vv
alter vs0 dc = vv
dc vforce 0.72 1.26 0.18
let vv = v(vdd)[0]
meas dc iu15 find i(vhs) at=0.9
let hard_up_n15_ua = -1e6*iu15
print hard_up_n15_ua
alter vsu dc = 0
alter vsub dc = vv
alter vsd dc = vv
alter vsdb dc = 0
dc vforce 0.72 1.26 0.18
let vv = v(vdd)[0]
meas dc id15 find i(vhs) at=0.9
let hard_dn_n15_ua = 1e6*id15
print hard_dn_n15_ua

* The pump current must follow N, so that the loop's gain stays the same at every ratio. N = 10, 15 and 20
* between them switch every slice, and the largest departure from N/20 of the N = 20 current is printed.
let track_up10 = abs(100*(20*dc4.hard_up_n10_ua/(10*dc1.hard_up_ua) - 1))
let track_dn10 = abs(100*(20*dc3.hard_dn_n10_ua/(10*dc2.hard_dn_ua) - 1))
let track_up15 = abs(100*(20*dc5.hard_up_n15_ua/(15*dc1.hard_up_ua) - 1))
let track_dn15 = abs(100*(20*hard_dn_n15_ua/(15*dc2.hard_dn_ua) - 1))
let tracking_pct = track_up10
if track_dn10 > tracking_pct
  let tracking_pct = track_dn10
end
if track_up15 > tracking_pct
  let tracking_pct = track_up15
end
if track_dn15 > tracking_pct
  let tracking_pct = track_dn15
end
print track_up10 track_dn10 track_up15 track_dn15 tracking_pct

* CPU of this run, read by ps from ngspice's own process id ($$ in a control block)
set pid = $$
shell ps --no-headers -o cputimes -p $pid | xargs -r echo cpu_s "="
.endc
.end
