Gorset bias: output currents, start-up from two supply ramps, shutdown
.include ../cells/bias.sp

vdd vdd 0 {vdd}

* running copy, on its own ammeter
vmain vdd vdd_on 0
xon vdd_on ibn ibp vdd_on 0 bias
vsp ibp lp 0
xlp lp lp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsn ln ibn 0
xln ln ln vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* disabled copy
voff vdd vdd_off 0
ren en_off 0 1k
xoff en_off ibn_off ibp_off vdd_off 0 bias
xlpo ibp_off ibp_off 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlno ibn_off ibn_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fast supply ramp, 20 ns, with en tied to the ramped supply
vrf vdf 0 pwl(0 0 20n {vdd})
xfast vdf ibn_f ibp_f vdf 0 bias
vspf ibp_f lpf 0
xlpf lpf lpf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnf ibn_f ibn_f vdf vdf sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slow supply ramp, 100 us
vrs vds 0 pwl(0 0 100u {vdd})
xslow vds ibn_s ibp_s vds 0 bias
vsps ibp_s lps 0
xlps lps lps 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlns ibn_s ibn_s vds vds sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
tran 2n 120u 0 20n

* steady state of the running copy
meas tran ibp_a avg i(vsp) from=115u to=120u
meas tran ibn_a avg i(vsn) from=115u to=120u
meas tran idd_a avg i(vmain) from=115u to=120u
meas tran ioff_a avg i(voff) from=115u to=120u
meas tran vdd_a avg v(vdd) from=115u to=120u
let ibp_ua = ibp_a*1e6
let ibn_ua = ibn_a*1e6
let power_uw = idd_a*vdd_a*1e6
let off_na = abs(ioff_a)*1e9

* start-up, counted from the supply passing 90 %
meas tran if_end find i(vspf) at=119u
meas tran is_end find i(vsps) at=119u
meas tran tf_sup when v(vdf)={0.9*vdd} rise=1
meas tran ts_sup when v(vds)={0.9*vdd} rise=1
let if_90 = 0.9*if_end
let is_90 = 0.9*is_end
meas tran tf_i when i(vspf)=$&if_90 rise=1
meas tran ts_i when i(vsps)=$&is_90 rise=1
let df = tf_i - tf_sup
let ds = ts_i - ts_sup
let startup_fast_us = (df + abs(df))/2*1e6
let startup_slow_us = (ds + abs(ds))/2*1e6
let startup_us = startup_fast_us
if startup_slow_us gt startup_fast_us
  let startup_us = startup_slow_us
end

* a copy stuck in the zero state shows here
let start_ua = if_end*1e6
if is_end lt if_end
  let start_ua = is_end*1e6
end

print ibp_ua ibn_ua power_uw off_na startup_fast_us startup_slow_us startup_us start_ua

* CPU of this run, read by ps from ngspice's own process id ($$ in a control block)
set pid = $$
shell ps --no-headers -o cputimes -p $pid | xargs -r echo cpu_s "="
.endc
.end
