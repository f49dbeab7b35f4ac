Loop with a behavioural oscillator and divider around the transistor PFD, hardened pump and filter
.include ../cells/pfd.sp
.include ../cells/vcp.sp
.include ../cells/lpf.sp

vdd vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 10n 20n)
rref ref_source ref 200

* N = 20: slices 10100, every C1 unit in
xpfd ref fb up upb dn dnb vdd 0 pfd
xvcp up upb dn dnb vdd vdd 0 vdd 0 0 vc sw4 vdd 0 vcp
xlpf vc vcap vdd 0 vdd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 lpf

* oscillator and divider: 1.0 GHz at 0.9 V and 578 MHz/V, the ring's tuning at tt near 1 GHz
aosc %v(vc) clk oscillator
.model oscillator d_osc(cntl_array=[0 1.8] freq_array=[0.4798e9 1.5202e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
adiv clk fb_digital divider
.model divider d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
abridge [fb_digital] [fb] bridge
.model bridge dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
cfb fb 0 5f

.ic v(vc)=0.9 v(vcap)=0.9
.control
set num_threads=1
tran 20p 3u 0 20p
meas tran vc_end avg v(vc) from=2.5u to=3u
meas tran vc_ripple pp v(vc) from=2.5u to=3u
let vc_end_v = vc_end
let vc_ripple_mv = vc_ripple * 1e3
print vc_end_v vc_ripple_mv
.endc
.end
