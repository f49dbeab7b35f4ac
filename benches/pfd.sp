* PFD reset width and dead zone
.include ../cells/pfd.sp
.include ../cells/vcp.sp

vdd vdd 0 {vdd}

* ref is a plain 50 MHz clock. fb follows it aligned for three cycles, then trails or leads it by
* 20, 50 and 200 ps, one cycle each (+20, -20, +50, -50, +200, -200).
vref refsrc 0 pulse(0 {vdd} 2n 80p 80p 9.92n 20n)
vfb fbsrc 0 pwl(0 0 2000p 0 2080p {vdd} 12000p {vdd} 12080p 0 22000p 0 22080p {vdd} 32000p {vdd} 32080p 0
+ 42000p 0 42080p {vdd} 52000p {vdd} 52080p 0 62020p 0 62100p {vdd} 72020p {vdd} 72100p 0 81980p 0 82060p {vdd}
+ 91980p {vdd} 92060p 0 102050p 0 102130p {vdd} 112050p {vdd} 112130p 0 121950p 0 122030p {vdd} 131950p {vdd}
+ 132030p 0 142200p 0 142280p {vdd} 152200p {vdd} 152280p 0 161800p 0 161880p {vdd} 171800p {vdd} 171880p 0)

* two kit inverters in each input
xa1p refb refsrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xa1n refb refsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa2p ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xa2n ref refb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb1p fbb fbsrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xb1n fbb fbsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2p fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xb2n fb fbb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xdut ref fb up upb dn dnb vdd 0 pfd

* loads: the pump at N = 20 and the lock-window detector's input
xpump up upb dn dnb vdd vdd 0 vdd 0 0 vc sw4 vdd 0 vcp
vvc vc 0 0.9
clw1 up 0 3f
clw2 dn 0 3f

.control
set num_threads=1
tran 2p 166n 0 2p
let half = v(vdd)[0]/2

* aligned cycle
meas tran ru2 when v(up)=$&half rise=1 td=41n
meas tran fu2 when v(up)=$&half fall=1 td=$&ru2
meas tran rd2 when v(dn)=$&half rise=1 td=41n
meas tran fd2 when v(dn)=$&half fall=1 td=$&rd2
let first_fall = (fu2 + fd2 - abs(fu2 - fd2))/2
let last_rise = (ru2 + rd2 + abs(ru2 - rd2))/2
let reset_ps = 1e12*(first_fall - last_rise)

* net up-minus-down width, one cycle per phase error
meas tran ru3 when v(up)=$&half rise=1 td=61n
meas tran fu3 when v(up)=$&half fall=1 td=$&ru3
meas tran rd3 when v(dn)=$&half rise=1 td=61n
meas tran fd3 when v(dn)=$&half fall=1 td=$&rd3
meas tran ru4 when v(up)=$&half rise=1 td=81n
meas tran fu4 when v(up)=$&half fall=1 td=$&ru4
meas tran rd4 when v(dn)=$&half rise=1 td=81n
meas tran fd4 when v(dn)=$&half fall=1 td=$&rd4
meas tran ru5 when v(up)=$&half rise=1 td=101n
meas tran fu5 when v(up)=$&half fall=1 td=$&ru5
meas tran rd5 when v(dn)=$&half rise=1 td=101n
meas tran fd5 when v(dn)=$&half fall=1 td=$&rd5
meas tran ru6 when v(up)=$&half rise=1 td=121n
meas tran fu6 when v(up)=$&half fall=1 td=$&ru6
meas tran rd6 when v(dn)=$&half rise=1 td=121n
meas tran fd6 when v(dn)=$&half fall=1 td=$&rd6
meas tran ru7 when v(up)=$&half rise=1 td=141n
meas tran fu7 when v(up)=$&half fall=1 td=$&ru7
meas tran rd7 when v(dn)=$&half rise=1 td=141n
meas tran fd7 when v(dn)=$&half fall=1 td=$&rd7
meas tran ru8 when v(up)=$&half rise=1 td=161n
meas tran fu8 when v(up)=$&half fall=1 td=$&ru8
meas tran rd8 when v(dn)=$&half rise=1 td=161n
meas tran fd8 when v(dn)=$&half fall=1 td=$&rd8
let net_p20_ps = 1e12*((fu3 - ru3) - (fd3 - rd3))
let net_m20_ps = 1e12*((fu4 - ru4) - (fd4 - rd4))
let net_p50_ps = 1e12*((fu5 - ru5) - (fd5 - rd5))
let net_m50_ps = 1e12*((fu6 - ru6) - (fd6 - rd6))
let net_p200_ps = 1e12*((fu7 - ru7) - (fd7 - rd7))
let net_m200_ps = 1e12*((fu8 - ru8) - (fd8 - rd8))

* error against the ideal, with the aligned cycle's own offset left in
let err_p20_ps = net_p20_ps - 20
let err_m20_ps = net_m20_ps + 20
let err_p50_ps = net_p50_ps - 50
let err_m50_ps = net_m50_ps + 50
let err_p200_ps = net_p200_ps - 200
let err_m200_ps = net_m200_ps + 200
let dz_err_ps = abs(err_p20_ps)
if abs(err_m20_ps) gt dz_err_ps
  let dz_err_ps = abs(err_m20_ps)
end
if abs(err_p50_ps) gt dz_err_ps
  let dz_err_ps = abs(err_p50_ps)
end
if abs(err_m50_ps) gt dz_err_ps
  let dz_err_ps = abs(err_m50_ps)
end
if abs(err_p200_ps) gt dz_err_ps
  let dz_err_ps = abs(err_p200_ps)
end
if abs(err_m200_ps) gt dz_err_ps
  let dz_err_ps = abs(err_m200_ps)
end
let net_zero_ps = 1e12*((fu2 - ru2) - (fd2 - rd2))

* least share of a 20 ps error that reaches the net width, against a dead zone
let dz_pass_pct = 5*net_p20_ps
if -5*net_m20_ps lt dz_pass_pct
  let dz_pass_pct = -5*net_m20_ps
end

print reset_ps net_zero_ps
print net_p20_ps net_m20_ps net_p50_ps net_m50_ps net_p200_ps net_m200_ps
print err_p20_ps err_m20_ps err_p50_ps err_m50_ps err_p200_ps err_m200_ps
print dz_err_ps dz_pass_pct

* CPU of this run, read by ps from ngspice's own process id ($$ in a control block)
set pid = $$
shell ps --no-headers -o cputimes -p $pid | xargs -r echo cpu_s "="
.endc
.end
