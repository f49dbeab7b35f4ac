* bank: one-code steps at mid-window across the major carries, with device mismatch
.include ../cells/bias.sp
.include ../cells/vtoi.sp
.include ../cells/ring.sp

.param mc_mm_switch=1
.param base=127 tswitch=90n
vdd vdd 0 {vdd}

* enable and control voltage at mid-window
ven en 0 pulse(0 {vdd} 0.5n 80p 80p 1 2)
vcs vcsrc 0 {0.5*vdd}
Rvc vcsrc vc 10k

* bias as in the loop, ibn into a stand-in for lockwin's diode
Xbias en ibn ibp vdd 0 bias
Xlw ibn ibn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvtoi vc en ibp vbp vbn vdd 0 vtoi

* code steps from base to base+1 at tswitch
vb0 b0 0 pulse({vdd*(floor(base/1)-2*floor(base/2))} {vdd*(floor((base+1)/1)-2*floor((base+1)/2))} {tswitch} 80p 80p 1 2)
vb1 b1 0 pulse({vdd*(floor(base/2)-2*floor(base/4))} {vdd*(floor((base+1)/2)-2*floor((base+1)/4))} {tswitch} 80p 80p 1 2)
vb2 b2 0 pulse({vdd*(floor(base/4)-2*floor(base/8))} {vdd*(floor((base+1)/4)-2*floor((base+1)/8))} {tswitch} 80p 80p 1 2)
vb3 b3 0 pulse({vdd*(floor(base/8)-2*floor(base/16))} {vdd*(floor((base+1)/8)-2*floor((base+1)/16))} {tswitch} 80p 80p 1 2)
vb4 b4 0 pulse({vdd*(floor(base/16)-2*floor(base/32))} {vdd*(floor((base+1)/16)-2*floor((base+1)/32))} {tswitch} 80p 80p 1 2)
vb5 b5 0 pulse({vdd*(floor(base/32)-2*floor(base/64))} {vdd*(floor((base+1)/32)-2*floor((base+1)/64))} {tswitch} 80p 80p 1 2)
vb6 b6 0 pulse({vdd*(floor(base/64)-2*floor(base/128))} {vdd*(floor((base+1)/64)-2*floor((base+1)/128))} {tswitch} 80p 80p 1 2)
vb7 b7 0 pulse({vdd*(floor(base/128)-2*floor(base/256))} {vdd*(floor((base+1)/128)-2*floor((base+1)/256))} {tswitch} 80p 80p 1 2)
Rb0 b0 code0 1k
Rb1 b1 code1 1k
Rb2 b2 code2 1k
Rb3 b3 code3 1k
Rb4 b4 code4 1k
Rb5 b5 code5 1k
Rb6 b6 code6 1k
Rb7 b7 code7 1k

Xring vbp vbn code7 code6 code5 code4 code3 code2 code1 code0 out outb vdd 0 ring

* clock buffer inputs
Xl1 buf1 out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl2 buf1 out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl3 buf2 outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl4 buf2 outb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cl1 buf1 0 2f
Cl2 buf2 0 2f

.control
set num_threads=1
let step_pct = 0
let bad = 0

* one short transient per carry, code base for 8 ns, then base+1 for 16 ns
* The bias and vtoi need about 50 ns from en at the slow corners, so nothing is measured before 81 ns.
foreach carry 0 7 15 31 63 95 127 159 191 223
  alterparam base=$carry
  reset
  tran 10p 108n 0 10p
  meas tran vsup avg v(vdd) from=1n to=2n
  let vhalf = vsup/2
  let fbase = 0
  let fnext = 0
  foreach window 0 1
    let tfrom = 81n + $window*12n
    let tto = 89.8n + $window*18n
    let ta = -1
    let tb = -1
    meas tran ta when v(out)=$&vhalf rise=1 td=$&tfrom
    meas tran tb when v(out)=$&vhalf rise=2 td=$&tfrom
    if (ta < 0) | (tb < 0) | (tb > tto)
      let bad = bad + 1
    else
      let cycles = floor((tto - ta)/(tb - ta))
      let rises = cycles + 1
      let tn = -1
      meas tran tn when v(out)=$&vhalf rise=$&rises td=$&tfrom
      if tn < 0
        let bad = bad + 1
      else
        if $window = 0
          let fbase = cycles/(tn - ta)
        else
          let fnext = cycles/(tn - ta)
        end
      end
    end
  end
  if (fbase > 0) & (fnext > 0)
    let step = 100*abs(fbase - fnext)/fbase
    echo bank: code $carry to next, step $&step %
    if step > step_pct
      let step_pct = step
    end
  end
end

if bad > 0
  echo bank: $&bad frequencies could not be measured, no figure printed
else
  print step_pct
end

* CPU of this run, read by ps from ngspice's own process id ($$ in a control block)
set pid = $$
shell ps --no-headers -o cputimes -p $pid | xargs -r echo cpu_s "="
.endc
.end
