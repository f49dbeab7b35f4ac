Clock buffer: duty cycle at 0.5 and 1.0 GHz, output edges and power at 1.0 GHz
.include ../cells/clkbuf.sp
.include ../cells/presc.sp

.param tin=1n
vdd vdd 0 {vdd}
vbuf vdd vdd_buf 0

* ring-like drive, edges over 30 % of the period, behind 1 kohm
vring ring_src 0 pulse(0 {vdd} 0 {0.3*tin} {0.3*tin} {0.2*tin} {tin})
rring ring_src ring 1k

xbuf ring out tap vdd_buf 0 clkbuf
cout out 0 100f

* prescaler on the tap, dividing by 2
xpresc tap 0 pout vdd 0 presc

.control
set num_threads=1

* 0.5 GHz. Edge timing needs 5 ps, so the step limit is tin/200.
alterparam tin=2n
reset
let tin = 2n
let tmax = tin/200
let tstop = 24*tin
tran $&tmax $&tstop 0 $&tmax
let half = 0.5*v(vdd)[0]
let ts = 16*tin
meas tran rs1 when v(out)=$&half rise=1 td=$&ts
meas tran fs1 when v(out)=$&half fall=1 td=$&rs1
meas tran rs2 when v(out)=$&half rise=1 td=$&fs1
let duty = 100*(fs1 - rs1)/(rs2 - rs1)
set duty_slow = $&duty

* 1.0 GHz
alterparam tin=1n
reset
let tin = 1n
let tmax = tin/200
let tstop = 24*tin
tran $&tmax $&tstop 0 $&tmax
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let ts = 16*tin
meas tran rf1 when v(out)=$&half rise=1 td=$&ts
meas tran ff1 when v(out)=$&half fall=1 td=$&rf1
meas tran rf2 when v(out)=$&half rise=1 td=$&ff1
meas tran tr trig v(out) val=$&low rise=1 td=$&ff1 targ v(out) val=$&high rise=1 td=$&ff1
meas tran tf trig v(out) val=$&high fall=1 td=$&rf1 targ v(out) val=$&low fall=1 td=$&rf1
meas tran rt1 when v(tap)=$&half rise=1 td=$&ts
meas tran ft1 when v(tap)=$&half fall=1 td=$&rt1
meas tran ibuf avg i(vbuf) from=$&rf1 to=$&rf2
let duty_fast_pct = 100*(ff1 - rf1)/(rf2 - rf1)
let tap_duty_pct = 100*(ft1 - rt1)/(rf2 - rf1)
let rise_ps = 1e12*tr
let fall_ps = 1e12*tf
let power_uw = 1e6*ibuf*v(vdd)[0]

* worst of the two frequencies
let duty_slow_pct = $duty_slow
let es = abs(duty_slow_pct - 50)
let ef = abs(duty_fast_pct - 50)
let duty_pct = duty_fast_pct + (duty_slow_pct - duty_fast_pct)*(es gt ef)
let duty_error_pct = abs(duty_pct - 50)
print duty_pct duty_error_pct rise_ps fall_ps power_uw
print duty_slow_pct duty_fast_pct tap_duty_pct

* CPU of this run, read by ps from ngspice's own process id ($$ in a control block)
set pid = $$
shell ps --no-headers -o cputimes -p $pid | xargs -r echo cpu_s "="
.endc

.end
