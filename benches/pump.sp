* Hardened and plain pump side by side at N = 20, in lock and struck (their currents are in pump_dc.sp)
.include ../cells/pfd.sp
.include ../cells/vcp.sp
.include ../cells/cpplain.sp
.include ../cells/lpf.sp
.include ../cells/vwin.sp
.options klu
.save v(vdd) v(vch) v(vcaph) v(vcp) v(vcapp) i(vhs) i(vps) i(vmh) i(vmp) i(vmw) i(vsh) i(vsp)

vdd vdd 0 {vdd}

* reference edges, 80 ps, each PFD input behind two kit inverters
vclk clk 0 pulse(0 {vdd} 2n 80p 80p 9.92n 20n)
xi1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xi1n clkb clk 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xi2p refh clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xi2n refh clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The hardened pump steers dn off while up is high, so its loop locks with fb leading, by 235 ps at tt and
* N = 20 with vc at 0.9 V, and its fb comes that much earlier from a clock of its own. The edge is kept on the
* 10 ps step (230 ps), since an edge between steps stopped the run with a time step too small.
vclkh clkh 0 pulse(0 {vdd} 1.77n 80p 80p 9.92n 20n)
xi6p clkhb clkh vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xi6n clkhb clkh 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xi3p fbh clkhb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xi3n fbh clkhb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi4p refp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xi4n refp clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi5p fbp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xi5n fbp clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hardened path on its own supply branch for the power figure
vsh vdd vddh 0
xpfdh refh fbh uph uphb dnh dnhb vddh 0 pfd
xvcp uph uphb dnh dnhb vddh vddh 0 vddh 0 0 vchp sw4 vddh 0 vcp
vmh vchp vch 0
xlpfh vch vcaph vddh 0 vddh 0 0 vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh 0 lpf
* lock-window detector input
clwh1 uph 0 3f
clwh2 dnh 0 3f

* plain path, with ibias from a pmos mirror whose reference is a 20 uA source
vsp vdd vddp 0
xpfdp refp fbp upp uppb dnp dnpb vddp 0 pfd
xcpp upp uppb dnp dnpb vddp 0 vddp 0 0 ibp vcpp vddp 0 cpplain
vmp vcpp vcp 0
xlpfp vcp vcapp vddp 0 vddp 0 0 vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 lpf
clwp1 upp 0 3f
clwp2 dnp 0 3f
xbm1 bref bref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbm2 ibp bref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibref bref 0 20u

* hold divider on the hardened filter's vcap, hold low, as at the top level
rhw holdw 0 1k
xwh wvh wvl wvmid wvsh wvsl holdw wout vdd 0 vwin
vmw wout vcaph 0

* 100 fC double-exponential deposits (10 ps rise, 100 ps fall), one a reference cycle, 10 ns after an
* edge so that no pump pulse falls inside the 10 ns charge window. Positive means current into the
* node, as from a hit on a p-type drain.
* slice 4 switch node and the plain pump's output
ishp 0 sw4 exp(0 1.1111m 72n 10p 72n 100p)
ishn 0 sw4 exp(0 -1.1111m 92n 10p 92n 100p)
ispp 0 vcpp exp(0 1.1111m 72n 10p 72n 100p)
ispn 0 vcpp exp(0 -1.1111m 92n 10p 92n 100p)
* hold divider switch nodes, behind their 16 kOhm legs
ihpp 0 xwh.hp exp(0 1.1111m 112n 10p 112n 100p)
ihpn 0 xwh.hp exp(0 -1.1111m 132n 10p 132n 100p)
ihnp 0 xwh.hn exp(0 1.1111m 152n 10p 152n 100p)
ihnn 0 xwh.hn exp(0 -1.1111m 172n 10p 172n 100p)
* switch node of R2 leg 3, off at N = 20
ir3p 0 xlpfh.rl3 exp(0 1.1111m 192n 10p 192n 100p)
ir3n 0 xlpfh.rl3 exp(0 -1.1111m 212n 10p 212n 100p)
* bottom plate of C2 leg 3, off at N = 20 and tied to vss only through 1 MOhm
ic3p 0 xlpfh.c2b3 exp(0 1.1111m 232n 10p 232n 100p)
ic3n 0 xlpfh.c2b3 exp(0 -1.1111m 252n 10p 252n 100p)
* vcap, which holds the junctions of the R2 switches that are on, and the comparator inputs
icvp 0 vcaph exp(0 1.1111m 272n 10p 272n 100p)
icvn 0 vcaph exp(0 -1.1111m 292n 10p 292n 100p)

.ic v(vch)=0.9 v(vcaph)=0.9 v(vcp)=0.9 v(vcapp)=0.9

.control
set num_threads=1

* locked cycles, then the two deposits
tran 10p 101n 0 10p
meas tran qh0 integ i(vmh) from=40n to=60n
meas tran qp0 integ i(vmp) from=40n to=60n
meas tran vh_max max v(vch) from=40n to=60n
meas tran vh_min min v(vch) from=40n to=60n
meas tran vp_max max v(vcp) from=40n to=60n
meas tran vp_min min v(vcp) from=40n to=60n

* 50 MHz component of vc over the locked cycle
let cosref = cos(2*pi*50e6*time)
let sinref = sin(2*pi*50e6*time)
let vh_cv = v(vch)*cosref
let vh_sv = v(vch)*sinref
let vp_cv = v(vcp)*cosref
let vp_sv = v(vcp)*sinref
meas tran vh_c integ vh_cv from=40n to=60n
meas tran vh_s integ vh_sv from=40n to=60n
meas tran vp_c integ vp_cv from=40n to=60n
meas tran vp_s integ vp_sv from=40n to=60n

* supply and deposits
meas tran ih_avg avg i(vsh) from=40n to=60n
meas tran ip_avg avg i(vsp) from=40n to=60n
meas tran qhp integ i(vmh) from=71n to=81n
meas tran qhn integ i(vmh) from=91n to=101n
meas tran qpp integ i(vmp) from=71n to=81n
meas tran qpn integ i(vmp) from=91n to=101n
meas tran vhp0 find v(vch) at=72n
meas tran vhp1 max v(vch) from=72n to=81n
meas tran vhn0 find v(vch) at=92n
meas tran vhn1 min v(vch) from=92n to=101n
meas tran vpp0 find v(vcp) at=72n
meas tran vpp1 max v(vcp) from=72n to=81n
meas tran vpn0 find v(vcp) at=92n
meas tran vpn1 min v(vcp) from=92n to=101n
let hard_offset_fc = 1e15*qh0
let plain_offset_fc = 1e15*qp0
let hard_ripple_mv = 1e3*(vh_max - vh_min)
let plain_ripple_mv = 1e3*(vp_max - vp_min)
let hard_ripple_50m_mv = 1e3*2/20e-9*sqrt(vh_c^2 + vh_s^2)
let plain_ripple_50m_mv = 1e3*2/20e-9*sqrt(vp_c^2 + vp_s^2)
let hard_power_uw = 1e6*ih_avg*v(vdd)[0]
let plain_power_uw = 1e6*ip_avg*v(vdd)[0]
let hard_set_pos_fc = 1e15*qhp
let hard_set_neg_fc = -1e15*qhn
let plain_set_pos_fc = 1e15*qpp
let plain_set_neg_fc = -1e15*qpn
let hard_set_pos_mv = 1e3*(vhp1 - vhp0)
let hard_set_neg_mv = 1e3*(vhn0 - vhn1)
let plain_set_pos_mv = 1e3*(vpp1 - vpp0)
let plain_set_neg_mv = 1e3*(vpn0 - vpn1)
let set_worse_sign = 2*(hard_set_pos_fc ge hard_set_neg_fc) - 1
print hard_offset_fc plain_offset_fc hard_ripple_mv plain_ripple_mv hard_ripple_50m_mv plain_ripple_50m_mv
print hard_power_uw plain_power_uw
print hard_set_pos_fc hard_set_neg_fc plain_set_pos_fc plain_set_neg_fc
print hard_set_pos_mv hard_set_neg_mv plain_set_pos_mv plain_set_neg_mv
print set_worse_sign

* charge into the filter from each struck node beside it, in a second run to 312 ns
* The 50 ps step moves these charges by under 2% against a 10 ps step, but moves the 50 MHz ripple by
* 15%, so the ripple and the slice-4 rows above keep their own run at 10 ps.
* Nodes behind a hold leg are read on the ammeter at the divider output. Nodes inside the filter are
* read from the charge-conserving mean p = (vc + 39 vcap)/40 of C2 and C1 over one reference cycle,
* less a quiet cycle, scaled by the plain filter, whose input charge is measured. The peak on vc is
* taken from its value at the deposit and includes the cycle's own swing, which the quiet cycle gives.
tran 10p 312n 0 50p
let ph = (v(vch) + 39*v(vcaph))/40
let pp = (v(vcp) + 39*v(vcapp))/40
meas tran qpp2 integ i(vmp) from=71n to=81n
meas tran qpn2 integ i(vmp) from=91n to=101n
meas tran pp51 find pp at=51n
meas tran pp71 find pp at=71n
meas tran pp91 find pp at=91n
meas tran pp111 find pp at=111n
meas tran ph51 find ph at=51n
meas tran ph71 find ph at=71n
meas tran ph91 find ph at=91n
meas tran ph111 find ph at=111n
let dpp_quiet = pp71 - pp51
let dph_quiet = ph71 - ph51
let cscale = 1e15*(qpp2 - qpn2)/(pp91 - pp71 - dpp_quiet - (pp111 - pp91 - dpp_quiet))
let hard_set_pos_check_fc = cscale*(ph91 - ph71 - dph_quiet)
let hard_set_neg_check_fc = -cscale*(ph111 - ph91 - dph_quiet)
meas tran vquiet0 find v(vch) at=52n
meas tran vquiet1 max v(vch) from=52n to=61n
meas tran vquiet2 min v(vch) from=52n to=61n
let quiet_rise_mv = 1e3*(vquiet1 - vquiet0)
let quiet_fall_mv = 1e3*(vquiet0 - vquiet2)
meas tran vhold_hp_pos0 find v(vch) at=112n
meas tran vhold_hp_pos1 max v(vch) from=112n to=121n
meas tran qhold_hp_pos integ i(vmw) from=111n to=121n
let hold_hp_pos_fc = 1e15*qhold_hp_pos
let hold_hp_pos_mv = 1e3*(vhold_hp_pos1 - vhold_hp_pos0)
meas tran vhold_hp_neg0 find v(vch) at=132n
meas tran vhold_hp_neg1 min v(vch) from=132n to=141n
meas tran qhold_hp_neg integ i(vmw) from=131n to=141n
let hold_hp_neg_fc = -1e15*qhold_hp_neg
let hold_hp_neg_mv = 1e3*(vhold_hp_neg0 - vhold_hp_neg1)
meas tran vhold_hn_pos0 find v(vch) at=152n
meas tran vhold_hn_pos1 max v(vch) from=152n to=161n
meas tran qhold_hn_pos integ i(vmw) from=151n to=161n
let hold_hn_pos_fc = 1e15*qhold_hn_pos
let hold_hn_pos_mv = 1e3*(vhold_hn_pos1 - vhold_hn_pos0)
meas tran vhold_hn_neg0 find v(vch) at=172n
meas tran vhold_hn_neg1 min v(vch) from=172n to=181n
meas tran qhold_hn_neg integ i(vmw) from=171n to=181n
let hold_hn_neg_fc = -1e15*qhold_hn_neg
let hold_hn_neg_mv = 1e3*(vhold_hn_neg0 - vhold_hn_neg1)
meas tran vlpf_rl3_pos0 find v(vch) at=192n
meas tran vlpf_rl3_pos1 max v(vch) from=192n to=201n
meas tran plpf_rl3_posa find ph at=191n
meas tran plpf_rl3_posb find ph at=211n
let lpf_rl3_pos_fc = cscale*(plpf_rl3_posb - plpf_rl3_posa - dph_quiet)
let lpf_rl3_pos_mv = 1e3*(vlpf_rl3_pos1 - vlpf_rl3_pos0)
meas tran vlpf_rl3_neg0 find v(vch) at=212n
meas tran vlpf_rl3_neg1 min v(vch) from=212n to=221n
meas tran plpf_rl3_nega find ph at=211n
meas tran plpf_rl3_negb find ph at=231n
let lpf_rl3_neg_fc = -cscale*(plpf_rl3_negb - plpf_rl3_nega - dph_quiet)
let lpf_rl3_neg_mv = 1e3*(vlpf_rl3_neg0 - vlpf_rl3_neg1)
meas tran vlpf_c2b3_pos0 find v(vch) at=232n
meas tran vlpf_c2b3_pos1 max v(vch) from=232n to=241n
meas tran plpf_c2b3_posa find ph at=231n
meas tran plpf_c2b3_posb find ph at=251n
let lpf_c2b3_pos_fc = cscale*(plpf_c2b3_posb - plpf_c2b3_posa - dph_quiet)
let lpf_c2b3_pos_mv = 1e3*(vlpf_c2b3_pos1 - vlpf_c2b3_pos0)
meas tran vlpf_c2b3_neg0 find v(vch) at=252n
meas tran vlpf_c2b3_neg1 min v(vch) from=252n to=261n
meas tran plpf_c2b3_nega find ph at=251n
meas tran plpf_c2b3_negb find ph at=271n
let lpf_c2b3_neg_fc = -cscale*(plpf_c2b3_negb - plpf_c2b3_nega - dph_quiet)
let lpf_c2b3_neg_mv = 1e3*(vlpf_c2b3_neg0 - vlpf_c2b3_neg1)
meas tran vvcap_pos0 find v(vch) at=272n
meas tran vvcap_pos1 max v(vch) from=272n to=281n
meas tran pvcap_posa find ph at=271n
meas tran pvcap_posb find ph at=291n
let vcap_pos_fc = cscale*(pvcap_posb - pvcap_posa - dph_quiet)
let vcap_pos_mv = 1e3*(vvcap_pos1 - vvcap_pos0)
meas tran vvcap_neg0 find v(vch) at=292n
meas tran vvcap_neg1 min v(vch) from=292n to=301n
meas tran pvcap_nega find ph at=291n
meas tran pvcap_negb find ph at=311n
let vcap_neg_fc = -cscale*(pvcap_negb - pvcap_nega - dph_quiet)
let vcap_neg_mv = 1e3*(vvcap_neg0 - vvcap_neg1)
print cscale hard_set_pos_check_fc hard_set_neg_check_fc quiet_rise_mv quiet_fall_mv
print hold_hp_pos_fc hold_hp_neg_fc hold_hp_pos_mv hold_hp_neg_mv
print hold_hn_pos_fc hold_hn_neg_fc hold_hn_pos_mv hold_hn_neg_mv
print lpf_rl3_pos_fc lpf_rl3_neg_fc lpf_rl3_pos_mv lpf_rl3_neg_mv
print lpf_c2b3_pos_fc lpf_c2b3_neg_fc lpf_c2b3_pos_mv lpf_c2b3_neg_mv
print vcap_pos_fc vcap_neg_fc vcap_pos_mv vcap_neg_mv

* CPU of this run, read by ps from ngspice's own process id ($$ in a control block)
set pid = $$
shell ps --no-headers -o cputimes -p $pid | xargs -r echo cpu_s "="
.endc
.end
