* Gorset analog top: the loop's leaf cells and their wiring
.subckt gorset_analog ref clk_out fb vc vcap sw4 slip vhigh vlow vmid_high vmid_low pen en hold clr
+ icp4 icp3 icp2 icp1 icp0 cth9 cth8 cth7 cth6 cth5 cth4 cth3 cth2 cth1 cth0
+ code7 code6 code5 code4 code3 code2 code1 code0 p3 p2 p1 p0 s vdd vss

* phase detector and hardened pump
xpfd ref fb up upb dn dnb vdd vss pfd
xvcp up upb dn dnb pen icp4 icp3 icp2 icp1 icp0 vc sw4 vdd vss vcp
xlpf vc vcap icp4 icp3 icp2 icp1 icp0 cth9 cth8 cth7 cth6 cth5 cth4 cth3 cth2 cth1 cth0 vdd vss lpf

* the loop's one reference current: vtoi's amplifier tail and lockwin's ramp
xbias en ibn ibp vdd vss bias

* oscillator and output
xvtoi vc en ibp vbp vbn vdd vss vtoi
xring vbp vbn code7 code6 code5 code4 code3 code2 code1 code0 ring_out ring_outb vdd vss ring
xbuf ring_out clk_out tap vdd vss clkbuf

* outb sees a copy of the buffer's input so the ring stays symmetric
xdummyp dummy_out ring_outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummyn dummy_out ring_outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divider
xpresc tap mc presc_out vdd vss presc
xcount presc_out p3 p2 p1 p0 s mc fb vdd vss counters

* window and step comparators on vcap, each with its own input RC against the reference ripple;
* the hold divider drives vcap, so nothing wide sits on vc
xwin vh vl vmid vsh vsl hold vcap vdd vss vwin
xcmph ref vcap vh vhigh vhighb vdd vss cmp
xcmpl ref vl vcap vlow vlowb vdd vss cmp
xcmpsh ref vcap vsh vmid_high vmid_highb vdd vss cmp
xcmpsl ref vsl vcap vmid_low vmid_lowb vdd vss cmp

* lock window
xlock ref up dn clr slip ibn vdd vss lockwin

* wire loads of the nets between cells
cw_up up vss 4f
cw_dn dn vss 4f
cw_vc vc vss 10f
cw_tap tap vss 5f
cw_fb fb vss 4f
.ends gorset_analog
