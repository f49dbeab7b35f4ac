* Three-stage current-starved ring oscillator with an 8-bit capacitor bank on each stage node
.subckt ring vbp vbn code7 code6 code5 code4 code3 code2 code1 code0 out outb vdd vss

* bank drivers
* The second inverter of each bit scales with its weight, so every unit sees the same drive and the weights stay binary.
* Its length is 0.3 um so the drawn fingers take their gate contacts on one side; the bank settles long before a code is used.
Xdr7a ncode7 code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdr7b ncode7 code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdr7c bank7 ncode7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16 mult=16
Xdr7d bank7 ncode7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
Xdr6a ncode6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdr6b ncode6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdr6c bank6 ncode6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8 mult=8
Xdr6d bank6 ncode6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
Xdr5a ncode5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdr5b ncode5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdr5c bank5 ncode5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4
Xdr5d bank5 ncode5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
Xdr4a ncode4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdr4b ncode4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdr4c bank4 ncode4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2
Xdr4d bank4 ncode4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
Xdr3a ncode3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdr3b ncode3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdr3c bank3 ncode3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdr3d bank3 ncode3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdr2a ncode2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdr2b ncode2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdr2c bank2 ncode2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdr2d bank2 ncode2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdr1a ncode1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdr1b ncode1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdr1c bank1 ncode1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdr1d bank1 ncode1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdr0a ncode0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdr0b ncode0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdr0c bank0 ncode0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdr0d bank0 ncode0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1, out to outb
Xup1 outb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ pull-up source, 4x the vtoi converter device
Xsw1 outb out foot1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ switch, minimum length to keep the load on the previous node small
Xdn1 foot1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ pull-down source, twice the pull-up current so both edges run at the pull-up current
* bank: channel on the stage node, gate on the bit line, so an off unit leaves only its junction
* bits 0 to 2 are single devices of 1, 2 and 4 units, bit 3 one 8-unit device, bits 4 to 7 arrays of 16-unit devices
* (twice the length, so half the drawn fingers and half the source and drain coupling to the gates)
Xc1b0 outb bank0 outb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1b1 outb bank1 outb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.58 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1b2 outb bank2 outb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1b3 outb bank3 outb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1b4 outb bank4 outb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.44 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1b5 outb bank5 outb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.44 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
Xc1b6 outb bank6 outb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.44 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
Xc1b7 outb bank7 outb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.44 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8

* stage 2, outb to mid
Xup2 mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ pull-up source, 4x the vtoi converter device
Xsw2 mid outb foot2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ switch, minimum length to keep the load on the previous node small
Xdn2 foot2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ pull-down source, twice the pull-up current so both edges run at the pull-up current
* bank
Xc2b0 mid bank0 mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2b1 mid bank1 mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.58 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2b2 mid bank2 mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2b3 mid bank3 mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2b4 mid bank4 mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.44 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2b5 mid bank5 mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.44 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
Xc2b6 mid bank6 mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.44 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
Xc2b7 mid bank7 mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.44 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8

* stage 3, mid to out
Xup3 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ pull-up source, 4x the vtoi converter device
Xsw3 out mid foot3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ switch, minimum length to keep the load on the previous node small
Xdn3 foot3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ pull-down source, twice the pull-up current so both edges run at the pull-up current
* bank
Xc3b0 out bank0 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3b1 out bank1 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.58 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3b2 out bank2 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3b3 out bank3 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3b4 out bank4 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.44 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3b5 out bank5 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.44 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
Xc3b6 out bank6 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.44 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
Xc3b7 out bank7 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.44 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8

* dummy buffer input, balances mid against out and outb
Xdma vdd mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdmb vss mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start aid
* A noiseless simulation can leave the ring at its DC point. While vtoi holds the ring off (vbp high, vbn low)
* these weak devices park outb low and mid high, so it starts from a skewed state. Running, both are off.
Xsta outb vbp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstb mid vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ring
