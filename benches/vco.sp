* vco: oscillator range, code overlap and code step over all 256 codes at both window edges
.include ../cells/bias.sp
.include ../cells/vtoi.sp
.include ../cells/ring.sp
.options klu
.save v(out) v(vdd)

.param tcode=9n tstart=120n vcr=0.4
vdd vdd 0 {vdd}

* enable and control voltage
ven en 0 pulse(0 {vdd} 0.5n 80p 80p 1 2)
vcs vcsrc 0 {vcr*vdd}
Rvc vcsrc vc 10k

* bias as in the loop, ibn into a stand-in for lockwin's diode
Xbias en ibn ibp vdd 0 bias
Xlw ibn ibn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvtoi vc en ibp vbp vbn vdd 0 vtoi

* code counter: bit k toggles every 2^k code periods
vb0 b0 0 pulse(0 {vdd} {tstart+tcode} 80p 80p {tcode-80p} {2*tcode})
vb1 b1 0 pulse(0 {vdd} {tstart+2*tcode} 80p 80p {2*tcode-80p} {4*tcode})
vb2 b2 0 pulse(0 {vdd} {tstart+4*tcode} 80p 80p {4*tcode-80p} {8*tcode})
vb3 b3 0 pulse(0 {vdd} {tstart+8*tcode} 80p 80p {8*tcode-80p} {16*tcode})
vb4 b4 0 pulse(0 {vdd} {tstart+16*tcode} 80p 80p {16*tcode-80p} {32*tcode})
vb5 b5 0 pulse(0 {vdd} {tstart+32*tcode} 80p 80p {32*tcode-80p} {64*tcode})
vb6 b6 0 pulse(0 {vdd} {tstart+64*tcode} 80p 80p {64*tcode-80p} {128*tcode})
vb7 b7 0 pulse(0 {vdd} {tstart+128*tcode} 80p 80p {128*tcode-80p} {256*tcode})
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

* code timing below must match tcode and tstart. The sweep starts at 120 ns because at ss and
* -40 C the ring is only running from about 65 ns.
let ncode = 256
let flow = vector(256)*0
let fhigh = vector(256)*0
let bad = 0

* one transient per window edge
* A 20 ps step is 36 points a cycle at 1.4 GHz, under the usual 50, but against 10 ps it moved
* fmax by 0.2 % and the code step by 0.001 points at tt (doc/notes/deck-cpu.md).
foreach edge 0.4 0.6
  alterparam vcr=$edge
  reset
  tran 10p 2.426u 0 20p
  meas tran vsup avg v(vdd) from=1n to=2n
  let vhalf = vsup/2
  let freq = vector(256)*0
  let k = 0
  while k < ncode
    let tfrom = 120n + k*9n + 2n
    let tto = 120n + (k+1)*9n - 0.2n
    let ta = -1
    let tb = -1
    meas tran ta when v(out)=$&vhalf cross=1 td=$&tfrom
    meas tran tb when v(out)=$&vhalf cross=3 td=$&tfrom
    if (ta < 0) | (tb < 0) | (tb > tto)
      let bad = bad + 1
      let freq[k] = 1
    else
      let cycles = floor((tto - ta)/(tb - ta))
      let crossings = 2*cycles + 1
      let tn = -1
      meas tran tn when v(out)=$&vhalf cross=$&crossings td=$&tfrom
      if tn < 0
        let bad = bad + 1
        let freq[k] = 1
      else
        let freq[k] = cycles/(tn - ta)
      end
    end
    let k = k + 1
  end
  if $edge = 0.4
    let flow = freq
  else
    let fhigh = freq
  end
end

* figures
let fmax_ghz = fhigh[0]/1e9
let fmin_ghz = flow[255]/1e9
let overlap_pct = 1000
let step_pct = 0
let k = 0
while k < ncode - 1
  let share = 100*(fhigh[k+1] - flow[k])/flow[k]
  if share < overlap_pct
    let overlap_pct = share
  end
  let steplow = 100*abs(flow[k] - flow[k+1])/flow[k]
  let stephigh = 100*abs(fhigh[k] - fhigh[k+1])/fhigh[k]
  if steplow > step_pct
    let step_pct = steplow
  end
  if stephigh > step_pct
    let step_pct = stephigh
  end
  let k = k + 1
end

if bad > 0
  echo vco: $&bad code frequencies could not be measured, no figures printed
else
  print fmax_ghz
  print fmin_ghz
  print overlap_pct
  print step_pct
end

* CPU of this run, read by ps from ngspice's own process id ($$ in a control block)
set pid = $$
shell ps --no-headers -o cputimes -p $pid | xargs -r echo cpu_s "="
.endc
.end
