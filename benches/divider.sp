Divider: prescaler and counters, divide ratio at 1.5 and 0.5 GHz, power at 1.0 GHz
.include ../cells/presc.sp
.include ../cells/counters.sp

.param tin=666.67p
vdd vdd 0 {vdd}

* supplies of the two blocks, through ammeters
vpresc vdd vdd_presc 0
vcount vdd vdd_count 0

* clock, 60 ps edges, through two kit inverters sized like the buffer tap
vclk clk0 0 pulse(0 {vdd} 0 60p 60p {tin/2-60p} {tin})
xd1 clk1 clk0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 clk1 clk0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 clk clk1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd4 clk clk1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ratio inputs step through every N, 100 ps edges behind 1 kohm
vp3 p3_src 0 pwl(0 0 {88*tin} 0 {88*tin+100p} {vdd} {146*tin} {vdd} {146*tin+100p} 0 {196*tin} 0 {196*tin+100p} {vdd} {253*tin} {vdd} {253*tin+100p} 0 {304*tin} 0 {304*tin+100p} {vdd} {360*tin} {vdd} {360*tin+100p} 0 {412*tin} 0 {412*tin+100p} {vdd} {467*tin} {vdd} {467*tin+100p} 0 {520*tin} 0 {520*tin+100p} {vdd} {574*tin} {vdd} {574*tin+100p} 0)
rp3 p3_src p3 1k
vp2 p2_src 0 pwl(0 {vdd} {88*tin} {vdd} {88*tin+100p} 0 {146*tin} 0 {146*tin+100p} {vdd} {196*tin} {vdd} {196*tin+100p} 0 {253*tin} 0 {253*tin+100p} {vdd} {304*tin} {vdd} {304*tin+100p} 0 {360*tin} 0 {360*tin+100p} {vdd} {412*tin} {vdd} {412*tin+100p} 0 {467*tin} 0 {467*tin+100p} {vdd} {520*tin} {vdd} {520*tin+100p} 0 {574*tin} 0 {574*tin+100p} {vdd})
rp2 p2_src p2 1k
vp1 p1_src 0 pwl(0 0 {88*tin} 0 {88*tin+100p} {vdd} {146*tin} {vdd} {146*tin+100p} 0 {196*tin} 0 {196*tin+100p} 0 {253*tin} 0 {253*tin+100p} {vdd} {304*tin} {vdd} {304*tin+100p} 0 {360*tin} 0 {360*tin+100p} {vdd} {412*tin} {vdd} {412*tin+100p} 0 {467*tin} 0 {467*tin+100p} {vdd} {520*tin} {vdd} {520*tin+100p} 0 {574*tin} 0 {574*tin+100p} {vdd})
rp1 p1_src p1 1k
vp0 p0_src 0 pwl(0 {vdd} {88*tin} {vdd} {88*tin+100p} 0 {146*tin} 0 {146*tin+100p} {vdd} {196*tin} {vdd} {196*tin+100p} {vdd} {253*tin} {vdd} {253*tin+100p} 0 {304*tin} 0 {304*tin+100p} {vdd} {360*tin} {vdd} {360*tin+100p} 0 {412*tin} 0 {412*tin+100p} 0 {467*tin} 0 {467*tin+100p} {vdd} {520*tin} {vdd} {520*tin+100p} 0 {574*tin} 0 {574*tin+100p} {vdd})
rp0 p0_src p0 1k
vs s_src 0 pwl(0 0 {88*tin} 0 {88*tin+100p} 0 {146*tin} 0 {146*tin+100p} {vdd} {196*tin} {vdd} {196*tin+100p} {vdd} {253*tin} {vdd} {253*tin+100p} 0 {304*tin} 0 {304*tin+100p} 0 {360*tin} 0 {360*tin+100p} {vdd} {412*tin} {vdd} {412*tin+100p} {vdd} {467*tin} {vdd} {467*tin+100p} 0 {520*tin} 0 {520*tin+100p} 0 {574*tin} 0 {574*tin+100p} {vdd})
rs s_src s 1k

xpresc clk mc pout vdd_presc 0 presc
xcount pout p3 p2 p1 p0 s mc fb vdd_count 0 counters

* phase detector input on fb
xl1 fbl fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2 fbl fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
set num_threads=1

* 1.5 GHz, every ratio
alterparam tin=666.67p
reset
let tin = 666.67p
* The step limit is kept off a whole fraction of the clock period. With exactly tin/50 a step
* landed 1e-22 s short of a clock breakpoint at ss and the run stopped.
let tmax = tin/49
let tstop = 628*tin
tran $&tmax $&tstop 0 $&tmax
let half = 0.5*v(vdd)[0]
let ts = 0*tin
meas tran af_10 when v(fb)=$&half rise=2 td=$&ts
meas tran bf_10 when v(fb)=$&half rise=3 td=$&ts
let nf_10 = (bf_10 - af_10)/tin
let ef_10 = abs(nf_10 - 10)
let ts = 88*tin
meas tran af_20 when v(fb)=$&half rise=2 td=$&ts
meas tran bf_20 when v(fb)=$&half rise=3 td=$&ts
let nf_20 = (bf_20 - af_20)/tin
let ef_20 = abs(nf_20 - 20)
let ts = 146*tin
meas tran af_11 when v(fb)=$&half rise=2 td=$&ts
meas tran bf_11 when v(fb)=$&half rise=3 td=$&ts
let nf_11 = (bf_11 - af_11)/tin
let ef_11 = abs(nf_11 - 11)
let ts = 196*tin
meas tran af_19 when v(fb)=$&half rise=2 td=$&ts
meas tran bf_19 when v(fb)=$&half rise=3 td=$&ts
let nf_19 = (bf_19 - af_19)/tin
let ef_19 = abs(nf_19 - 19)
let ts = 253*tin
meas tran af_12 when v(fb)=$&half rise=2 td=$&ts
meas tran bf_12 when v(fb)=$&half rise=3 td=$&ts
let nf_12 = (bf_12 - af_12)/tin
let ef_12 = abs(nf_12 - 12)
let ts = 304*tin
meas tran af_18 when v(fb)=$&half rise=2 td=$&ts
meas tran bf_18 when v(fb)=$&half rise=3 td=$&ts
let nf_18 = (bf_18 - af_18)/tin
let ef_18 = abs(nf_18 - 18)
let ts = 360*tin
meas tran af_13 when v(fb)=$&half rise=2 td=$&ts
meas tran bf_13 when v(fb)=$&half rise=3 td=$&ts
let nf_13 = (bf_13 - af_13)/tin
let ef_13 = abs(nf_13 - 13)
let ts = 412*tin
meas tran af_17 when v(fb)=$&half rise=2 td=$&ts
meas tran bf_17 when v(fb)=$&half rise=3 td=$&ts
let nf_17 = (bf_17 - af_17)/tin
let ef_17 = abs(nf_17 - 17)
let ts = 467*tin
meas tran af_14 when v(fb)=$&half rise=2 td=$&ts
meas tran bf_14 when v(fb)=$&half rise=3 td=$&ts
let nf_14 = (bf_14 - af_14)/tin
let ef_14 = abs(nf_14 - 14)
let ts = 520*tin
meas tran af_16 when v(fb)=$&half rise=2 td=$&ts
meas tran bf_16 when v(fb)=$&half rise=3 td=$&ts
let nf_16 = (bf_16 - af_16)/tin
let ef_16 = abs(nf_16 - 16)
let ts = 574*tin
meas tran af_15 when v(fb)=$&half rise=2 td=$&ts
meas tran bf_15 when v(fb)=$&half rise=3 td=$&ts
let nf_15 = (bf_15 - af_15)/tin
let ef_15 = abs(nf_15 - 15)
print nf_10 nf_11 nf_12 nf_13 nf_14 nf_15 nf_16 nf_17 nf_18 nf_19 nf_20
let worst = 0
let worst = worst + (ef_10 - worst)*(ef_10 gt worst)
let worst = worst + (ef_20 - worst)*(ef_20 gt worst)
let worst = worst + (ef_11 - worst)*(ef_11 gt worst)
let worst = worst + (ef_19 - worst)*(ef_19 gt worst)
let worst = worst + (ef_12 - worst)*(ef_12 gt worst)
let worst = worst + (ef_18 - worst)*(ef_18 gt worst)
let worst = worst + (ef_13 - worst)*(ef_13 gt worst)
let worst = worst + (ef_17 - worst)*(ef_17 gt worst)
let worst = worst + (ef_14 - worst)*(ef_14 gt worst)
let worst = worst + (ef_16 - worst)*(ef_16 gt worst)
let worst = worst + (ef_15 - worst)*(ef_15 gt worst)
set worst_f = $&worst

* 0.5 GHz, N = 10, 20, 11, 19
alterparam tin=2n
reset
let tin = 2n
let tmax = tin/49
let tstop = 253*tin
tran $&tmax $&tstop 0 $&tmax
let half = 0.5*v(vdd)[0]
let ts = 0*tin
meas tran as_10 when v(fb)=$&half rise=2 td=$&ts
meas tran bs_10 when v(fb)=$&half rise=3 td=$&ts
let ns_10 = (bs_10 - as_10)/tin
let es_10 = abs(ns_10 - 10)
let ts = 88*tin
meas tran as_20 when v(fb)=$&half rise=2 td=$&ts
meas tran bs_20 when v(fb)=$&half rise=3 td=$&ts
let ns_20 = (bs_20 - as_20)/tin
let es_20 = abs(ns_20 - 20)
let ts = 146*tin
meas tran as_11 when v(fb)=$&half rise=2 td=$&ts
meas tran bs_11 when v(fb)=$&half rise=3 td=$&ts
let ns_11 = (bs_11 - as_11)/tin
let es_11 = abs(ns_11 - 11)
let ts = 196*tin
meas tran as_19 when v(fb)=$&half rise=2 td=$&ts
meas tran bs_19 when v(fb)=$&half rise=3 td=$&ts
let ns_19 = (bs_19 - as_19)/tin
let es_19 = abs(ns_19 - 19)
print ns_10 ns_11 ns_19 ns_20
let worst = 0
let worst = worst + (es_10 - worst)*(es_10 gt worst)
let worst = worst + (es_20 - worst)*(es_20 gt worst)
let worst = worst + (es_11 - worst)*(es_11 gt worst)
let worst = worst + (es_19 - worst)*(es_19 gt worst)
set worst_s = $&worst

* worst ratio error over both runs, rounded to whole input cycles
let ratio_dev = $worst_f + ($worst_s - $worst_f)*($worst_s gt $worst_f)
let ratio_error = floor(ratio_dev + 0.5)
print ratio_error ratio_dev

* power at 1.0 GHz in, N = 20
alterparam tin=1n
reset
let tin = 1n
let tmax = tin/49
let tstop = 146*tin
tran $&tmax $&tstop 0 $&tmax
let half = 0.5*v(vdd)[0]
let ts = 88*tin
meas tran ap when v(fb)=$&half rise=2 td=$&ts
meas tran bp when v(fb)=$&half rise=3 td=$&ts
meas tran ipresc avg i(vpresc) from=$&ap to=$&bp
meas tran icount avg i(vcount) from=$&ap to=$&bp
let presc_power_uw = 1e6*ipresc*v(vdd)[0]
let counters_power_uw = 1e6*icount*v(vdd)[0]
print presc_power_uw counters_power_uw

* CPU of this run, read by ps from ngspice's own process id ($$ in a control block)
set pid = $$
shell ps --no-headers -o cputimes -p $pid | xargs -r echo cpu_s "="
.endc

.end
