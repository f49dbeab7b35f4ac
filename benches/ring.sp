* ring: largest one-code frequency step of the ring alone over all 256 codes, at the mid-window bias
.include ../cells/ring.sp

.param tcode=9n tstart=120n
vdd vdd 0 {vdd}

* enable, which holds vbp at vdd and so the ring in its start state until 0.5 ns
ven en 0 pwl(0 0 0.5n 0 0.58n {vdd})

* vtoi's converter, pull-down bias and decoupling, from the kit's devices
* With vc at 0.5 vdd and v0 at 0.51 vdd, vtoi forces a to (vc + v0)/2 = 0.505 vdd.
Xcv a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRv a 0 0 sky130_fd_pr__res_high_po w=1.41 l=42.75
Xcp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdc1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdc2 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ideal integrator in place of vtoi's amplifier, holding a at 0.505 vdd
* The loop crosses over near 50 MHz, well below the pole at a, and settles within 50 ns of en. The 1 kohm
* output puts its next pole near 400 MHz on the gate load of vbp.
Bint 0 hold I = 50u*v(en)/{vdd}*(v(a) - 0.505*{vdd})
Cint hold vdd 1p
Rleak hold vdd 1e12
Eamp drive 0 hold 0 1
Ramp drive vbp 1k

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

* clock buffer input on out, its copy on outb, as in the loop
Xl1 buf1 out vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xl2 buf1 out 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
Xl3 buf2 outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl4 buf2 outb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cl1 buf1 0 2f
Cl2 buf2 0 2f

.control
set num_threads=1

* code timing, the same as tcode and tstart above
let tcode = 9n
let tstart = 120n
let ncode = 256

save v(out) v(vdd)
tran 10p 2.426u 0 10p
meas tran vsup avg v(vdd) from=1n to=2n
let vhalf = vsup/2

* frequency of each code over whole cycles, 2 ns after its switch
let freq = vector(256)*0
let bad = 0
let k = 0
while k < ncode
  let tfrom = tstart + k*tcode + 2n
  let tto = tstart + (k+1)*tcode - 0.2n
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

* largest step between neighbouring codes, against the lower code
let step_pct = 0
let step_code = 0
let k = 0
while k < ncode - 1
  let step = 100*abs(freq[k+1] - freq[k])/freq[k]
  if step > step_pct
    let step_pct = step
    let step_code = k
  end
  let k = k + 1
end
let f0_ghz = freq[0]/1e9
let f255_ghz = freq[255]/1e9

if bad > 0
  echo ring: $&bad code frequencies could not be measured, no figures printed
else
  echo ring: largest step from code $&step_code to the next
  print f0_ghz
  print f255_ghz
  print step_pct
end

* CPU of this run, read by ps from ngspice's own process id ($$ in a control block)
set pid = $$
shell ps --no-headers -o cputimes -p $pid | xargs -r echo cpu_s "="
.endc
.end
