Gorset lock window: threshold, clearing and servo settling against a 50 MHz ref
.include ../cells/bias.sp
.include ../cells/lockwin.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ibn ibp vdd 0 bias

* ref, 100 ps edges behind two kit inverters, rising at 20 ns and every 20 ns after
vrefb refb0 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
xrip refb refb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrin refb refb0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrjp ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrjn ref refb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PFD-like pulses behind kit inverters, every one ending with a 0.2 ns overlap of up and dn.
* Cycles 0-39: locked (0.2 ns on both) from power-up. Cycles 40-120: up from a late fb,
* starting at the ref edge, 2.4 to 4.4 ns wide in 25 ps steps. Cycles 121-201: the same for dn from
* an early fb, ending 0.2 ns after the ref edge. Cycles 202-213: three cycles each of 5 ns late,
* 5 ns early, 2 ns late and 2 ns early. Then two locked cycles.
* From 4340 ns, pulses that span the sample and the clear, each case followed by locked cycles:
* a 16 ns up, a dn from 6 ns into the cycle to 0.2 ns after the next ref edge, six cycles of a
* loop 40 % slow (fb every 33.3 ns, 4 ns behind ref at 4480 ns) and six of one 40 % fast (fb every
* 14.3 ns, on ref at 4640 ns).
vupb upb 0 pwl(0 {vdd}
+ 20.000n {vdd} 20.050n 0 20.200n 0 20.250n {vdd} 40.000n {vdd} 40.050n 0 40.200n 0 40.250n {vdd} 60.000n {vdd} 60.050n 0 60.200n 0 60.250n {vdd}
+ 80.000n {vdd} 80.050n 0 80.200n 0 80.250n {vdd} 100.000n {vdd} 100.050n 0 100.200n 0 100.250n {vdd} 120.000n {vdd} 120.050n 0 120.200n 0 120.250n {vdd}
+ 140.000n {vdd} 140.050n 0 140.200n 0 140.250n {vdd} 160.000n {vdd} 160.050n 0 160.200n 0 160.250n {vdd} 180.000n {vdd} 180.050n 0 180.200n 0 180.250n {vdd}
+ 200.000n {vdd} 200.050n 0 200.200n 0 200.250n {vdd} 220.000n {vdd} 220.050n 0 220.200n 0 220.250n {vdd} 240.000n {vdd} 240.050n 0 240.200n 0 240.250n {vdd}
+ 260.000n {vdd} 260.050n 0 260.200n 0 260.250n {vdd} 280.000n {vdd} 280.050n 0 280.200n 0 280.250n {vdd} 300.000n {vdd} 300.050n 0 300.200n 0 300.250n {vdd}
+ 320.000n {vdd} 320.050n 0 320.200n 0 320.250n {vdd} 340.000n {vdd} 340.050n 0 340.200n 0 340.250n {vdd} 360.000n {vdd} 360.050n 0 360.200n 0 360.250n {vdd}
+ 380.000n {vdd} 380.050n 0 380.200n 0 380.250n {vdd} 400.000n {vdd} 400.050n 0 400.200n 0 400.250n {vdd} 420.000n {vdd} 420.050n 0 420.200n 0 420.250n {vdd}
+ 440.000n {vdd} 440.050n 0 440.200n 0 440.250n {vdd} 460.000n {vdd} 460.050n 0 460.200n 0 460.250n {vdd} 480.000n {vdd} 480.050n 0 480.200n 0 480.250n {vdd}
+ 500.000n {vdd} 500.050n 0 500.200n 0 500.250n {vdd} 520.000n {vdd} 520.050n 0 520.200n 0 520.250n {vdd} 540.000n {vdd} 540.050n 0 540.200n 0 540.250n {vdd}
+ 560.000n {vdd} 560.050n 0 560.200n 0 560.250n {vdd} 580.000n {vdd} 580.050n 0 580.200n 0 580.250n {vdd} 600.000n {vdd} 600.050n 0 600.200n 0 600.250n {vdd}
+ 620.000n {vdd} 620.050n 0 620.200n 0 620.250n {vdd} 640.000n {vdd} 640.050n 0 640.200n 0 640.250n {vdd} 660.000n {vdd} 660.050n 0 660.200n 0 660.250n {vdd}
+ 680.000n {vdd} 680.050n 0 680.200n 0 680.250n {vdd} 700.000n {vdd} 700.050n 0 700.200n 0 700.250n {vdd} 720.000n {vdd} 720.050n 0 720.200n 0 720.250n {vdd}
+ 740.000n {vdd} 740.050n 0 740.200n 0 740.250n {vdd} 760.000n {vdd} 760.050n 0 760.200n 0 760.250n {vdd} 780.000n {vdd} 780.050n 0 780.200n 0 780.250n {vdd}
+ 800.000n {vdd} 800.050n 0 800.200n 0 800.250n {vdd} 820.000n {vdd} 820.050n 0 822.400n 0 822.450n {vdd} 840.000n {vdd} 840.050n 0 842.425n 0 842.475n {vdd}
+ 860.000n {vdd} 860.050n 0 862.450n 0 862.500n {vdd} 880.000n {vdd} 880.050n 0 882.475n 0 882.525n {vdd} 900.000n {vdd} 900.050n 0 902.500n 0 902.550n {vdd}
+ 920.000n {vdd} 920.050n 0 922.525n 0 922.575n {vdd} 940.000n {vdd} 940.050n 0 942.550n 0 942.600n {vdd} 960.000n {vdd} 960.050n 0 962.575n 0 962.625n {vdd}
+ 980.000n {vdd} 980.050n 0 982.600n 0 982.650n {vdd} 1000.000n {vdd} 1000.050n 0 1002.625n 0 1002.675n {vdd} 1020.000n {vdd} 1020.050n 0 1022.650n 0 1022.700n {vdd}
+ 1040.000n {vdd} 1040.050n 0 1042.675n 0 1042.725n {vdd} 1060.000n {vdd} 1060.050n 0 1062.700n 0 1062.750n {vdd} 1080.000n {vdd} 1080.050n 0 1082.725n 0 1082.775n {vdd}
+ 1100.000n {vdd} 1100.050n 0 1102.750n 0 1102.800n {vdd} 1120.000n {vdd} 1120.050n 0 1122.775n 0 1122.825n {vdd} 1140.000n {vdd} 1140.050n 0 1142.800n 0 1142.850n {vdd}
+ 1160.000n {vdd} 1160.050n 0 1162.825n 0 1162.875n {vdd} 1180.000n {vdd} 1180.050n 0 1182.850n 0 1182.900n {vdd} 1200.000n {vdd} 1200.050n 0 1202.875n 0 1202.925n {vdd}
+ 1220.000n {vdd} 1220.050n 0 1222.900n 0 1222.950n {vdd} 1240.000n {vdd} 1240.050n 0 1242.925n 0 1242.975n {vdd} 1260.000n {vdd} 1260.050n 0 1262.950n 0 1263.000n {vdd}
+ 1280.000n {vdd} 1280.050n 0 1282.975n 0 1283.025n {vdd} 1300.000n {vdd} 1300.050n 0 1303.000n 0 1303.050n {vdd} 1320.000n {vdd} 1320.050n 0 1323.025n 0 1323.075n {vdd}
+ 1340.000n {vdd} 1340.050n 0 1343.050n 0 1343.100n {vdd} 1360.000n {vdd} 1360.050n 0 1363.075n 0 1363.125n {vdd} 1380.000n {vdd} 1380.050n 0 1383.100n 0 1383.150n {vdd}
+ 1400.000n {vdd} 1400.050n 0 1403.125n 0 1403.175n {vdd} 1420.000n {vdd} 1420.050n 0 1423.150n 0 1423.200n {vdd} 1440.000n {vdd} 1440.050n 0 1443.175n 0 1443.225n {vdd}
+ 1460.000n {vdd} 1460.050n 0 1463.200n 0 1463.250n {vdd} 1480.000n {vdd} 1480.050n 0 1483.225n 0 1483.275n {vdd} 1500.000n {vdd} 1500.050n 0 1503.250n 0 1503.300n {vdd}
+ 1520.000n {vdd} 1520.050n 0 1523.275n 0 1523.325n {vdd} 1540.000n {vdd} 1540.050n 0 1543.300n 0 1543.350n {vdd} 1560.000n {vdd} 1560.050n 0 1563.325n 0 1563.375n {vdd}
+ 1580.000n {vdd} 1580.050n 0 1583.350n 0 1583.400n {vdd} 1600.000n {vdd} 1600.050n 0 1603.375n 0 1603.425n {vdd} 1620.000n {vdd} 1620.050n 0 1623.400n 0 1623.450n {vdd}
+ 1640.000n {vdd} 1640.050n 0 1643.425n 0 1643.475n {vdd} 1660.000n {vdd} 1660.050n 0 1663.450n 0 1663.500n {vdd} 1680.000n {vdd} 1680.050n 0 1683.475n 0 1683.525n {vdd}
+ 1700.000n {vdd} 1700.050n 0 1703.500n 0 1703.550n {vdd} 1720.000n {vdd} 1720.050n 0 1723.525n 0 1723.575n {vdd} 1740.000n {vdd} 1740.050n 0 1743.550n 0 1743.600n {vdd}
+ 1760.000n {vdd} 1760.050n 0 1763.575n 0 1763.625n {vdd} 1780.000n {vdd} 1780.050n 0 1783.600n 0 1783.650n {vdd} 1800.000n {vdd} 1800.050n 0 1803.625n 0 1803.675n {vdd}
+ 1820.000n {vdd} 1820.050n 0 1823.650n 0 1823.700n {vdd} 1840.000n {vdd} 1840.050n 0 1843.675n 0 1843.725n {vdd} 1860.000n {vdd} 1860.050n 0 1863.700n 0 1863.750n {vdd}
+ 1880.000n {vdd} 1880.050n 0 1883.725n 0 1883.775n {vdd} 1900.000n {vdd} 1900.050n 0 1903.750n 0 1903.800n {vdd} 1920.000n {vdd} 1920.050n 0 1923.775n 0 1923.825n {vdd}
+ 1940.000n {vdd} 1940.050n 0 1943.800n 0 1943.850n {vdd} 1960.000n {vdd} 1960.050n 0 1963.825n 0 1963.875n {vdd} 1980.000n {vdd} 1980.050n 0 1983.850n 0 1983.900n {vdd}
+ 2000.000n {vdd} 2000.050n 0 2003.875n 0 2003.925n {vdd} 2020.000n {vdd} 2020.050n 0 2023.900n 0 2023.950n {vdd} 2040.000n {vdd} 2040.050n 0 2043.925n 0 2043.975n {vdd}
+ 2060.000n {vdd} 2060.050n 0 2063.950n 0 2064.000n {vdd} 2080.000n {vdd} 2080.050n 0 2083.975n 0 2084.025n {vdd} 2100.000n {vdd} 2100.050n 0 2104.000n 0 2104.050n {vdd}
+ 2120.000n {vdd} 2120.050n 0 2124.025n 0 2124.075n {vdd} 2140.000n {vdd} 2140.050n 0 2144.050n 0 2144.100n {vdd} 2160.000n {vdd} 2160.050n 0 2164.075n 0 2164.125n {vdd}
+ 2180.000n {vdd} 2180.050n 0 2184.100n 0 2184.150n {vdd} 2200.000n {vdd} 2200.050n 0 2204.125n 0 2204.175n {vdd} 2220.000n {vdd} 2220.050n 0 2224.150n 0 2224.200n {vdd}
+ 2240.000n {vdd} 2240.050n 0 2244.175n 0 2244.225n {vdd} 2260.000n {vdd} 2260.050n 0 2264.200n 0 2264.250n {vdd} 2280.000n {vdd} 2280.050n 0 2284.225n 0 2284.275n {vdd}
+ 2300.000n {vdd} 2300.050n 0 2304.250n 0 2304.300n {vdd} 2320.000n {vdd} 2320.050n 0 2324.275n 0 2324.325n {vdd} 2340.000n {vdd} 2340.050n 0 2344.300n 0 2344.350n {vdd}
+ 2360.000n {vdd} 2360.050n 0 2364.325n 0 2364.375n {vdd} 2380.000n {vdd} 2380.050n 0 2384.350n 0 2384.400n {vdd} 2400.000n {vdd} 2400.050n 0 2404.375n 0 2404.425n {vdd}
+ 2420.000n {vdd} 2420.050n 0 2424.400n 0 2424.450n {vdd} 2440.000n {vdd} 2440.050n 0 2440.200n 0 2440.250n {vdd} 2460.000n {vdd} 2460.050n 0 2460.200n 0 2460.250n {vdd}
+ 2480.000n {vdd} 2480.050n 0 2480.200n 0 2480.250n {vdd} 2500.000n {vdd} 2500.050n 0 2500.200n 0 2500.250n {vdd} 2520.000n {vdd} 2520.050n 0 2520.200n 0 2520.250n {vdd}
+ 2540.000n {vdd} 2540.050n 0 2540.200n 0 2540.250n {vdd} 2560.000n {vdd} 2560.050n 0 2560.200n 0 2560.250n {vdd} 2580.000n {vdd} 2580.050n 0 2580.200n 0 2580.250n {vdd}
+ 2600.000n {vdd} 2600.050n 0 2600.200n 0 2600.250n {vdd} 2620.000n {vdd} 2620.050n 0 2620.200n 0 2620.250n {vdd} 2640.000n {vdd} 2640.050n 0 2640.200n 0 2640.250n {vdd}
+ 2660.000n {vdd} 2660.050n 0 2660.200n 0 2660.250n {vdd} 2680.000n {vdd} 2680.050n 0 2680.200n 0 2680.250n {vdd} 2700.000n {vdd} 2700.050n 0 2700.200n 0 2700.250n {vdd}
+ 2720.000n {vdd} 2720.050n 0 2720.200n 0 2720.250n {vdd} 2740.000n {vdd} 2740.050n 0 2740.200n 0 2740.250n {vdd} 2760.000n {vdd} 2760.050n 0 2760.200n 0 2760.250n {vdd}
+ 2780.000n {vdd} 2780.050n 0 2780.200n 0 2780.250n {vdd} 2800.000n {vdd} 2800.050n 0 2800.200n 0 2800.250n {vdd} 2820.000n {vdd} 2820.050n 0 2820.200n 0 2820.250n {vdd}
+ 2840.000n {vdd} 2840.050n 0 2840.200n 0 2840.250n {vdd} 2860.000n {vdd} 2860.050n 0 2860.200n 0 2860.250n {vdd} 2880.000n {vdd} 2880.050n 0 2880.200n 0 2880.250n {vdd}
+ 2900.000n {vdd} 2900.050n 0 2900.200n 0 2900.250n {vdd} 2920.000n {vdd} 2920.050n 0 2920.200n 0 2920.250n {vdd} 2940.000n {vdd} 2940.050n 0 2940.200n 0 2940.250n {vdd}
+ 2960.000n {vdd} 2960.050n 0 2960.200n 0 2960.250n {vdd} 2980.000n {vdd} 2980.050n 0 2980.200n 0 2980.250n {vdd} 3000.000n {vdd} 3000.050n 0 3000.200n 0 3000.250n {vdd}
+ 3020.000n {vdd} 3020.050n 0 3020.200n 0 3020.250n {vdd} 3040.000n {vdd} 3040.050n 0 3040.200n 0 3040.250n {vdd} 3060.000n {vdd} 3060.050n 0 3060.200n 0 3060.250n {vdd}
+ 3080.000n {vdd} 3080.050n 0 3080.200n 0 3080.250n {vdd} 3100.000n {vdd} 3100.050n 0 3100.200n 0 3100.250n {vdd} 3120.000n {vdd} 3120.050n 0 3120.200n 0 3120.250n {vdd}
+ 3140.000n {vdd} 3140.050n 0 3140.200n 0 3140.250n {vdd} 3160.000n {vdd} 3160.050n 0 3160.200n 0 3160.250n {vdd} 3180.000n {vdd} 3180.050n 0 3180.200n 0 3180.250n {vdd}
+ 3200.000n {vdd} 3200.050n 0 3200.200n 0 3200.250n {vdd} 3220.000n {vdd} 3220.050n 0 3220.200n 0 3220.250n {vdd} 3240.000n {vdd} 3240.050n 0 3240.200n 0 3240.250n {vdd}
+ 3260.000n {vdd} 3260.050n 0 3260.200n 0 3260.250n {vdd} 3280.000n {vdd} 3280.050n 0 3280.200n 0 3280.250n {vdd} 3300.000n {vdd} 3300.050n 0 3300.200n 0 3300.250n {vdd}
+ 3320.000n {vdd} 3320.050n 0 3320.200n 0 3320.250n {vdd} 3340.000n {vdd} 3340.050n 0 3340.200n 0 3340.250n {vdd} 3360.000n {vdd} 3360.050n 0 3360.200n 0 3360.250n {vdd}
+ 3380.000n {vdd} 3380.050n 0 3380.200n 0 3380.250n {vdd} 3400.000n {vdd} 3400.050n 0 3400.200n 0 3400.250n {vdd} 3420.000n {vdd} 3420.050n 0 3420.200n 0 3420.250n {vdd}
+ 3440.000n {vdd} 3440.050n 0 3440.200n 0 3440.250n {vdd} 3460.000n {vdd} 3460.050n 0 3460.200n 0 3460.250n {vdd} 3480.000n {vdd} 3480.050n 0 3480.200n 0 3480.250n {vdd}
+ 3500.000n {vdd} 3500.050n 0 3500.200n 0 3500.250n {vdd} 3520.000n {vdd} 3520.050n 0 3520.200n 0 3520.250n {vdd} 3540.000n {vdd} 3540.050n 0 3540.200n 0 3540.250n {vdd}
+ 3560.000n {vdd} 3560.050n 0 3560.200n 0 3560.250n {vdd} 3580.000n {vdd} 3580.050n 0 3580.200n 0 3580.250n {vdd} 3600.000n {vdd} 3600.050n 0 3600.200n 0 3600.250n {vdd}
+ 3620.000n {vdd} 3620.050n 0 3620.200n 0 3620.250n {vdd} 3640.000n {vdd} 3640.050n 0 3640.200n 0 3640.250n {vdd} 3660.000n {vdd} 3660.050n 0 3660.200n 0 3660.250n {vdd}
+ 3680.000n {vdd} 3680.050n 0 3680.200n 0 3680.250n {vdd} 3700.000n {vdd} 3700.050n 0 3700.200n 0 3700.250n {vdd} 3720.000n {vdd} 3720.050n 0 3720.200n 0 3720.250n {vdd}
+ 3740.000n {vdd} 3740.050n 0 3740.200n 0 3740.250n {vdd} 3760.000n {vdd} 3760.050n 0 3760.200n 0 3760.250n {vdd} 3780.000n {vdd} 3780.050n 0 3780.200n 0 3780.250n {vdd}
+ 3800.000n {vdd} 3800.050n 0 3800.200n 0 3800.250n {vdd} 3820.000n {vdd} 3820.050n 0 3820.200n 0 3820.250n {vdd} 3840.000n {vdd} 3840.050n 0 3840.200n 0 3840.250n {vdd}
+ 3860.000n {vdd} 3860.050n 0 3860.200n 0 3860.250n {vdd} 3880.000n {vdd} 3880.050n 0 3880.200n 0 3880.250n {vdd} 3900.000n {vdd} 3900.050n 0 3900.200n 0 3900.250n {vdd}
+ 3920.000n {vdd} 3920.050n 0 3920.200n 0 3920.250n {vdd} 3940.000n {vdd} 3940.050n 0 3940.200n 0 3940.250n {vdd} 3960.000n {vdd} 3960.050n 0 3960.200n 0 3960.250n {vdd}
+ 3980.000n {vdd} 3980.050n 0 3980.200n 0 3980.250n {vdd} 4000.000n {vdd} 4000.050n 0 4000.200n 0 4000.250n {vdd} 4020.000n {vdd} 4020.050n 0 4020.200n 0 4020.250n {vdd}
+ 4040.000n {vdd} 4040.050n 0 4040.200n 0 4040.250n {vdd} 4060.000n {vdd} 4060.050n 0 4065.200n 0 4065.250n {vdd} 4080.000n {vdd} 4080.050n 0 4085.200n 0 4085.250n {vdd}
+ 4100.000n {vdd} 4100.050n 0 4105.200n 0 4105.250n {vdd} 4120.000n {vdd} 4120.050n 0 4120.200n 0 4120.250n {vdd} 4140.000n {vdd} 4140.050n 0 4140.200n 0 4140.250n {vdd}
+ 4160.000n {vdd} 4160.050n 0 4160.200n 0 4160.250n {vdd} 4180.000n {vdd} 4180.050n 0 4182.200n 0 4182.250n {vdd} 4200.000n {vdd} 4200.050n 0 4202.200n 0 4202.250n {vdd}
+ 4220.000n {vdd} 4220.050n 0 4222.200n 0 4222.250n {vdd} 4240.000n {vdd} 4240.050n 0 4240.200n 0 4240.250n {vdd} 4260.000n {vdd} 4260.050n 0 4260.200n 0 4260.250n {vdd}
+ 4280.000n {vdd} 4280.050n 0 4280.200n 0 4280.250n {vdd} 4300.000n {vdd} 4300.050n 0 4300.200n 0 4300.250n {vdd} 4320.000n {vdd} 4320.050n 0 4320.200n 0 4320.250n {vdd}
+ 4340.000n {vdd} 4340.050n 0 4356.000n 0 4356.050n {vdd} 4360.000n {vdd} 4360.050n 0 4360.200n 0 4360.250n {vdd} 4380.000n {vdd} 4380.050n 0 4380.200n 0 4380.250n {vdd}
+ 4400.000n {vdd} 4400.050n 0 4400.200n 0 4400.250n {vdd} 4420.000n {vdd} 4420.050n 0 4420.200n 0 4420.250n {vdd} 4440.000n {vdd} 4440.050n 0 4440.200n 0 4440.250n {vdd}
+ 4460.000n {vdd} 4460.050n 0 4460.200n 0 4460.250n {vdd} 4480.000n {vdd} 4480.050n 0 4484.200n 0 4484.250n {vdd} 4500.000n {vdd} 4500.050n 0 4517.533n 0 4517.583n {vdd}
+ 4520.000n {vdd} 4520.050n 0 4550.867n 0 4550.917n {vdd} 4560.000n {vdd} 4560.050n 0 4584.200n 0 4584.250n {vdd} 4600.000n {vdd} 4600.050n 0 4600.200n 0 4600.250n {vdd}
+ 4620.000n {vdd} 4620.050n 0 4620.200n 0 4620.250n {vdd} 4640.000n {vdd} 4640.050n 0 4640.200n 0 4640.250n {vdd} 4660.000n {vdd} 4660.050n 0 4660.200n 0 4660.250n {vdd}
+ 4680.000n {vdd} 4680.050n 0 4680.200n 0 4680.250n {vdd} 4700.000n {vdd} 4700.050n 0 4700.200n 0 4700.250n {vdd} 4720.000n {vdd} 4720.050n 0 4720.200n 0 4720.250n {vdd}
+ 4740.000n {vdd} 4740.050n 0 4740.200n 0 4740.250n {vdd} 4760.000n {vdd} 4760.050n 0 4760.200n 0 4760.250n {vdd})
vdnb dnb 0 pwl(0 {vdd}
+ 20.000n {vdd} 20.050n 0 20.200n 0 20.250n {vdd} 40.000n {vdd} 40.050n 0 40.200n 0 40.250n {vdd} 60.000n {vdd} 60.050n 0 60.200n 0 60.250n {vdd}
+ 80.000n {vdd} 80.050n 0 80.200n 0 80.250n {vdd} 100.000n {vdd} 100.050n 0 100.200n 0 100.250n {vdd} 120.000n {vdd} 120.050n 0 120.200n 0 120.250n {vdd}
+ 140.000n {vdd} 140.050n 0 140.200n 0 140.250n {vdd} 160.000n {vdd} 160.050n 0 160.200n 0 160.250n {vdd} 180.000n {vdd} 180.050n 0 180.200n 0 180.250n {vdd}
+ 200.000n {vdd} 200.050n 0 200.200n 0 200.250n {vdd} 220.000n {vdd} 220.050n 0 220.200n 0 220.250n {vdd} 240.000n {vdd} 240.050n 0 240.200n 0 240.250n {vdd}
+ 260.000n {vdd} 260.050n 0 260.200n 0 260.250n {vdd} 280.000n {vdd} 280.050n 0 280.200n 0 280.250n {vdd} 300.000n {vdd} 300.050n 0 300.200n 0 300.250n {vdd}
+ 320.000n {vdd} 320.050n 0 320.200n 0 320.250n {vdd} 340.000n {vdd} 340.050n 0 340.200n 0 340.250n {vdd} 360.000n {vdd} 360.050n 0 360.200n 0 360.250n {vdd}
+ 380.000n {vdd} 380.050n 0 380.200n 0 380.250n {vdd} 400.000n {vdd} 400.050n 0 400.200n 0 400.250n {vdd} 420.000n {vdd} 420.050n 0 420.200n 0 420.250n {vdd}
+ 440.000n {vdd} 440.050n 0 440.200n 0 440.250n {vdd} 460.000n {vdd} 460.050n 0 460.200n 0 460.250n {vdd} 480.000n {vdd} 480.050n 0 480.200n 0 480.250n {vdd}
+ 500.000n {vdd} 500.050n 0 500.200n 0 500.250n {vdd} 520.000n {vdd} 520.050n 0 520.200n 0 520.250n {vdd} 540.000n {vdd} 540.050n 0 540.200n 0 540.250n {vdd}
+ 560.000n {vdd} 560.050n 0 560.200n 0 560.250n {vdd} 580.000n {vdd} 580.050n 0 580.200n 0 580.250n {vdd} 600.000n {vdd} 600.050n 0 600.200n 0 600.250n {vdd}
+ 620.000n {vdd} 620.050n 0 620.200n 0 620.250n {vdd} 640.000n {vdd} 640.050n 0 640.200n 0 640.250n {vdd} 660.000n {vdd} 660.050n 0 660.200n 0 660.250n {vdd}
+ 680.000n {vdd} 680.050n 0 680.200n 0 680.250n {vdd} 700.000n {vdd} 700.050n 0 700.200n 0 700.250n {vdd} 720.000n {vdd} 720.050n 0 720.200n 0 720.250n {vdd}
+ 740.000n {vdd} 740.050n 0 740.200n 0 740.250n {vdd} 760.000n {vdd} 760.050n 0 760.200n 0 760.250n {vdd} 780.000n {vdd} 780.050n 0 780.200n 0 780.250n {vdd}
+ 800.000n {vdd} 800.050n 0 800.200n 0 800.250n {vdd} 822.200n {vdd} 822.250n 0 822.400n 0 822.450n {vdd} 842.225n {vdd} 842.275n 0 842.425n 0 842.475n {vdd}
+ 862.250n {vdd} 862.300n 0 862.450n 0 862.500n {vdd} 882.275n {vdd} 882.325n 0 882.475n 0 882.525n {vdd} 902.300n {vdd} 902.350n 0 902.500n 0 902.550n {vdd}
+ 922.325n {vdd} 922.375n 0 922.525n 0 922.575n {vdd} 942.350n {vdd} 942.400n 0 942.550n 0 942.600n {vdd} 962.375n {vdd} 962.425n 0 962.575n 0 962.625n {vdd}
+ 982.400n {vdd} 982.450n 0 982.600n 0 982.650n {vdd} 1002.425n {vdd} 1002.475n 0 1002.625n 0 1002.675n {vdd} 1022.450n {vdd} 1022.500n 0 1022.650n 0 1022.700n {vdd}
+ 1042.475n {vdd} 1042.525n 0 1042.675n 0 1042.725n {vdd} 1062.500n {vdd} 1062.550n 0 1062.700n 0 1062.750n {vdd} 1082.525n {vdd} 1082.575n 0 1082.725n 0 1082.775n {vdd}
+ 1102.550n {vdd} 1102.600n 0 1102.750n 0 1102.800n {vdd} 1122.575n {vdd} 1122.625n 0 1122.775n 0 1122.825n {vdd} 1142.600n {vdd} 1142.650n 0 1142.800n 0 1142.850n {vdd}
+ 1162.625n {vdd} 1162.675n 0 1162.825n 0 1162.875n {vdd} 1182.650n {vdd} 1182.700n 0 1182.850n 0 1182.900n {vdd} 1202.675n {vdd} 1202.725n 0 1202.875n 0 1202.925n {vdd}
+ 1222.700n {vdd} 1222.750n 0 1222.900n 0 1222.950n {vdd} 1242.725n {vdd} 1242.775n 0 1242.925n 0 1242.975n {vdd} 1262.750n {vdd} 1262.800n 0 1262.950n 0 1263.000n {vdd}
+ 1282.775n {vdd} 1282.825n 0 1282.975n 0 1283.025n {vdd} 1302.800n {vdd} 1302.850n 0 1303.000n 0 1303.050n {vdd} 1322.825n {vdd} 1322.875n 0 1323.025n 0 1323.075n {vdd}
+ 1342.850n {vdd} 1342.900n 0 1343.050n 0 1343.100n {vdd} 1362.875n {vdd} 1362.925n 0 1363.075n 0 1363.125n {vdd} 1382.900n {vdd} 1382.950n 0 1383.100n 0 1383.150n {vdd}
+ 1402.925n {vdd} 1402.975n 0 1403.125n 0 1403.175n {vdd} 1422.950n {vdd} 1423.000n 0 1423.150n 0 1423.200n {vdd} 1442.975n {vdd} 1443.025n 0 1443.175n 0 1443.225n {vdd}
+ 1463.000n {vdd} 1463.050n 0 1463.200n 0 1463.250n {vdd} 1483.025n {vdd} 1483.075n 0 1483.225n 0 1483.275n {vdd} 1503.050n {vdd} 1503.100n 0 1503.250n 0 1503.300n {vdd}
+ 1523.075n {vdd} 1523.125n 0 1523.275n 0 1523.325n {vdd} 1543.100n {vdd} 1543.150n 0 1543.300n 0 1543.350n {vdd} 1563.125n {vdd} 1563.175n 0 1563.325n 0 1563.375n {vdd}
+ 1583.150n {vdd} 1583.200n 0 1583.350n 0 1583.400n {vdd} 1603.175n {vdd} 1603.225n 0 1603.375n 0 1603.425n {vdd} 1623.200n {vdd} 1623.250n 0 1623.400n 0 1623.450n {vdd}
+ 1643.225n {vdd} 1643.275n 0 1643.425n 0 1643.475n {vdd} 1663.250n {vdd} 1663.300n 0 1663.450n 0 1663.500n {vdd} 1683.275n {vdd} 1683.325n 0 1683.475n 0 1683.525n {vdd}
+ 1703.300n {vdd} 1703.350n 0 1703.500n 0 1703.550n {vdd} 1723.325n {vdd} 1723.375n 0 1723.525n 0 1723.575n {vdd} 1743.350n {vdd} 1743.400n 0 1743.550n 0 1743.600n {vdd}
+ 1763.375n {vdd} 1763.425n 0 1763.575n 0 1763.625n {vdd} 1783.400n {vdd} 1783.450n 0 1783.600n 0 1783.650n {vdd} 1803.425n {vdd} 1803.475n 0 1803.625n 0 1803.675n {vdd}
+ 1823.450n {vdd} 1823.500n 0 1823.650n 0 1823.700n {vdd} 1843.475n {vdd} 1843.525n 0 1843.675n 0 1843.725n {vdd} 1863.500n {vdd} 1863.550n 0 1863.700n 0 1863.750n {vdd}
+ 1883.525n {vdd} 1883.575n 0 1883.725n 0 1883.775n {vdd} 1903.550n {vdd} 1903.600n 0 1903.750n 0 1903.800n {vdd} 1923.575n {vdd} 1923.625n 0 1923.775n 0 1923.825n {vdd}
+ 1943.600n {vdd} 1943.650n 0 1943.800n 0 1943.850n {vdd} 1963.625n {vdd} 1963.675n 0 1963.825n 0 1963.875n {vdd} 1983.650n {vdd} 1983.700n 0 1983.850n 0 1983.900n {vdd}
+ 2003.675n {vdd} 2003.725n 0 2003.875n 0 2003.925n {vdd} 2023.700n {vdd} 2023.750n 0 2023.900n 0 2023.950n {vdd} 2043.725n {vdd} 2043.775n 0 2043.925n 0 2043.975n {vdd}
+ 2063.750n {vdd} 2063.800n 0 2063.950n 0 2064.000n {vdd} 2083.775n {vdd} 2083.825n 0 2083.975n 0 2084.025n {vdd} 2103.800n {vdd} 2103.850n 0 2104.000n 0 2104.050n {vdd}
+ 2123.825n {vdd} 2123.875n 0 2124.025n 0 2124.075n {vdd} 2143.850n {vdd} 2143.900n 0 2144.050n 0 2144.100n {vdd} 2163.875n {vdd} 2163.925n 0 2164.075n 0 2164.125n {vdd}
+ 2183.900n {vdd} 2183.950n 0 2184.100n 0 2184.150n {vdd} 2203.925n {vdd} 2203.975n 0 2204.125n 0 2204.175n {vdd} 2223.950n {vdd} 2224.000n 0 2224.150n 0 2224.200n {vdd}
+ 2243.975n {vdd} 2244.025n 0 2244.175n 0 2244.225n {vdd} 2264.000n {vdd} 2264.050n 0 2264.200n 0 2264.250n {vdd} 2284.025n {vdd} 2284.075n 0 2284.225n 0 2284.275n {vdd}
+ 2304.050n {vdd} 2304.100n 0 2304.250n 0 2304.300n {vdd} 2324.075n {vdd} 2324.125n 0 2324.275n 0 2324.325n {vdd} 2344.100n {vdd} 2344.150n 0 2344.300n 0 2344.350n {vdd}
+ 2364.125n {vdd} 2364.175n 0 2364.325n 0 2364.375n {vdd} 2384.150n {vdd} 2384.200n 0 2384.350n 0 2384.400n {vdd} 2404.175n {vdd} 2404.225n 0 2404.375n 0 2404.425n {vdd}
+ 2424.200n {vdd} 2424.250n 0 2424.400n 0 2424.450n {vdd} 2437.800n {vdd} 2437.850n 0 2440.200n 0 2440.250n {vdd} 2457.775n {vdd} 2457.825n 0 2460.200n 0 2460.250n {vdd}
+ 2477.750n {vdd} 2477.800n 0 2480.200n 0 2480.250n {vdd} 2497.725n {vdd} 2497.775n 0 2500.200n 0 2500.250n {vdd} 2517.700n {vdd} 2517.750n 0 2520.200n 0 2520.250n {vdd}
+ 2537.675n {vdd} 2537.725n 0 2540.200n 0 2540.250n {vdd} 2557.650n {vdd} 2557.700n 0 2560.200n 0 2560.250n {vdd} 2577.625n {vdd} 2577.675n 0 2580.200n 0 2580.250n {vdd}
+ 2597.600n {vdd} 2597.650n 0 2600.200n 0 2600.250n {vdd} 2617.575n {vdd} 2617.625n 0 2620.200n 0 2620.250n {vdd} 2637.550n {vdd} 2637.600n 0 2640.200n 0 2640.250n {vdd}
+ 2657.525n {vdd} 2657.575n 0 2660.200n 0 2660.250n {vdd} 2677.500n {vdd} 2677.550n 0 2680.200n 0 2680.250n {vdd} 2697.475n {vdd} 2697.525n 0 2700.200n 0 2700.250n {vdd}
+ 2717.450n {vdd} 2717.500n 0 2720.200n 0 2720.250n {vdd} 2737.425n {vdd} 2737.475n 0 2740.200n 0 2740.250n {vdd} 2757.400n {vdd} 2757.450n 0 2760.200n 0 2760.250n {vdd}
+ 2777.375n {vdd} 2777.425n 0 2780.200n 0 2780.250n {vdd} 2797.350n {vdd} 2797.400n 0 2800.200n 0 2800.250n {vdd} 2817.325n {vdd} 2817.375n 0 2820.200n 0 2820.250n {vdd}
+ 2837.300n {vdd} 2837.350n 0 2840.200n 0 2840.250n {vdd} 2857.275n {vdd} 2857.325n 0 2860.200n 0 2860.250n {vdd} 2877.250n {vdd} 2877.300n 0 2880.200n 0 2880.250n {vdd}
+ 2897.225n {vdd} 2897.275n 0 2900.200n 0 2900.250n {vdd} 2917.200n {vdd} 2917.250n 0 2920.200n 0 2920.250n {vdd} 2937.175n {vdd} 2937.225n 0 2940.200n 0 2940.250n {vdd}
+ 2957.150n {vdd} 2957.200n 0 2960.200n 0 2960.250n {vdd} 2977.125n {vdd} 2977.175n 0 2980.200n 0 2980.250n {vdd} 2997.100n {vdd} 2997.150n 0 3000.200n 0 3000.250n {vdd}
+ 3017.075n {vdd} 3017.125n 0 3020.200n 0 3020.250n {vdd} 3037.050n {vdd} 3037.100n 0 3040.200n 0 3040.250n {vdd} 3057.025n {vdd} 3057.075n 0 3060.200n 0 3060.250n {vdd}
+ 3077.000n {vdd} 3077.050n 0 3080.200n 0 3080.250n {vdd} 3096.975n {vdd} 3097.025n 0 3100.200n 0 3100.250n {vdd} 3116.950n {vdd} 3117.000n 0 3120.200n 0 3120.250n {vdd}
+ 3136.925n {vdd} 3136.975n 0 3140.200n 0 3140.250n {vdd} 3156.900n {vdd} 3156.950n 0 3160.200n 0 3160.250n {vdd} 3176.875n {vdd} 3176.925n 0 3180.200n 0 3180.250n {vdd}
+ 3196.850n {vdd} 3196.900n 0 3200.200n 0 3200.250n {vdd} 3216.825n {vdd} 3216.875n 0 3220.200n 0 3220.250n {vdd} 3236.800n {vdd} 3236.850n 0 3240.200n 0 3240.250n {vdd}
+ 3256.775n {vdd} 3256.825n 0 3260.200n 0 3260.250n {vdd} 3276.750n {vdd} 3276.800n 0 3280.200n 0 3280.250n {vdd} 3296.725n {vdd} 3296.775n 0 3300.200n 0 3300.250n {vdd}
+ 3316.700n {vdd} 3316.750n 0 3320.200n 0 3320.250n {vdd} 3336.675n {vdd} 3336.725n 0 3340.200n 0 3340.250n {vdd} 3356.650n {vdd} 3356.700n 0 3360.200n 0 3360.250n {vdd}
+ 3376.625n {vdd} 3376.675n 0 3380.200n 0 3380.250n {vdd} 3396.600n {vdd} 3396.650n 0 3400.200n 0 3400.250n {vdd} 3416.575n {vdd} 3416.625n 0 3420.200n 0 3420.250n {vdd}
+ 3436.550n {vdd} 3436.600n 0 3440.200n 0 3440.250n {vdd} 3456.525n {vdd} 3456.575n 0 3460.200n 0 3460.250n {vdd} 3476.500n {vdd} 3476.550n 0 3480.200n 0 3480.250n {vdd}
+ 3496.475n {vdd} 3496.525n 0 3500.200n 0 3500.250n {vdd} 3516.450n {vdd} 3516.500n 0 3520.200n 0 3520.250n {vdd} 3536.425n {vdd} 3536.475n 0 3540.200n 0 3540.250n {vdd}
+ 3556.400n {vdd} 3556.450n 0 3560.200n 0 3560.250n {vdd} 3576.375n {vdd} 3576.425n 0 3580.200n 0 3580.250n {vdd} 3596.350n {vdd} 3596.400n 0 3600.200n 0 3600.250n {vdd}
+ 3616.325n {vdd} 3616.375n 0 3620.200n 0 3620.250n {vdd} 3636.300n {vdd} 3636.350n 0 3640.200n 0 3640.250n {vdd} 3656.275n {vdd} 3656.325n 0 3660.200n 0 3660.250n {vdd}
+ 3676.250n {vdd} 3676.300n 0 3680.200n 0 3680.250n {vdd} 3696.225n {vdd} 3696.275n 0 3700.200n 0 3700.250n {vdd} 3716.200n {vdd} 3716.250n 0 3720.200n 0 3720.250n {vdd}
+ 3736.175n {vdd} 3736.225n 0 3740.200n 0 3740.250n {vdd} 3756.150n {vdd} 3756.200n 0 3760.200n 0 3760.250n {vdd} 3776.125n {vdd} 3776.175n 0 3780.200n 0 3780.250n {vdd}
+ 3796.100n {vdd} 3796.150n 0 3800.200n 0 3800.250n {vdd} 3816.075n {vdd} 3816.125n 0 3820.200n 0 3820.250n {vdd} 3836.050n {vdd} 3836.100n 0 3840.200n 0 3840.250n {vdd}
+ 3856.025n {vdd} 3856.075n 0 3860.200n 0 3860.250n {vdd} 3876.000n {vdd} 3876.050n 0 3880.200n 0 3880.250n {vdd} 3895.975n {vdd} 3896.025n 0 3900.200n 0 3900.250n {vdd}
+ 3915.950n {vdd} 3916.000n 0 3920.200n 0 3920.250n {vdd} 3935.925n {vdd} 3935.975n 0 3940.200n 0 3940.250n {vdd} 3955.900n {vdd} 3955.950n 0 3960.200n 0 3960.250n {vdd}
+ 3975.875n {vdd} 3975.925n 0 3980.200n 0 3980.250n {vdd} 3995.850n {vdd} 3995.900n 0 4000.200n 0 4000.250n {vdd} 4015.825n {vdd} 4015.875n 0 4020.200n 0 4020.250n {vdd}
+ 4035.800n {vdd} 4035.850n 0 4040.200n 0 4040.250n {vdd} 4065.000n {vdd} 4065.050n 0 4065.200n 0 4065.250n {vdd} 4085.000n {vdd} 4085.050n 0 4085.200n 0 4085.250n {vdd}
+ 4105.000n {vdd} 4105.050n 0 4105.200n 0 4105.250n {vdd} 4115.000n {vdd} 4115.050n 0 4120.200n 0 4120.250n {vdd} 4135.000n {vdd} 4135.050n 0 4140.200n 0 4140.250n {vdd}
+ 4155.000n {vdd} 4155.050n 0 4160.200n 0 4160.250n {vdd} 4182.000n {vdd} 4182.050n 0 4182.200n 0 4182.250n {vdd} 4202.000n {vdd} 4202.050n 0 4202.200n 0 4202.250n {vdd}
+ 4222.000n {vdd} 4222.050n 0 4222.200n 0 4222.250n {vdd} 4238.000n {vdd} 4238.050n 0 4240.200n 0 4240.250n {vdd} 4258.000n {vdd} 4258.050n 0 4260.200n 0 4260.250n {vdd}
+ 4278.000n {vdd} 4278.050n 0 4280.200n 0 4280.250n {vdd} 4300.000n {vdd} 4300.050n 0 4300.200n 0 4300.250n {vdd} 4320.000n {vdd} 4320.050n 0 4320.200n 0 4320.250n {vdd}
+ 4355.800n {vdd} 4355.850n 0 4356.000n 0 4356.050n {vdd} 4360.000n {vdd} 4360.050n 0 4360.200n 0 4360.250n {vdd} 4380.000n {vdd} 4380.050n 0 4380.200n 0 4380.250n {vdd}
+ 4400.000n {vdd} 4400.050n 0 4400.200n 0 4400.250n {vdd} 4406.000n {vdd} 4406.050n 0 4420.200n 0 4420.250n {vdd} 4440.000n {vdd} 4440.050n 0 4440.200n 0 4440.250n {vdd}
+ 4460.000n {vdd} 4460.050n 0 4460.200n 0 4460.250n {vdd} 4484.000n {vdd} 4484.050n 0 4484.200n 0 4484.250n {vdd} 4517.333n {vdd} 4517.383n 0 4517.533n 0 4517.583n {vdd}
+ 4550.667n {vdd} 4550.717n 0 4550.867n 0 4550.917n {vdd} 4584.000n {vdd} 4584.050n 0 4584.200n 0 4584.250n {vdd} 4600.000n {vdd} 4600.050n 0 4600.200n 0 4600.250n {vdd}
+ 4620.000n {vdd} 4620.050n 0 4620.200n 0 4620.250n {vdd} 4640.000n {vdd} 4640.050n 0 4640.200n 0 4640.250n {vdd} 4654.286n {vdd} 4654.336n 0 4660.200n 0 4660.250n {vdd}
+ 4668.571n {vdd} 4668.621n 0 4680.200n 0 4680.250n {vdd} 4682.857n {vdd} 4682.907n 0 4700.200n 0 4700.250n {vdd} 4711.429n {vdd} 4711.479n 0 4720.200n 0 4720.250n {vdd}
+ 4725.714n {vdd} 4725.764n 0 4740.200n 0 4740.250n {vdd} 4760.000n {vdd} 4760.050n 0 4760.200n 0 4760.250n {vdd})
xuip up upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuin up upb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdip dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin dn dnb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clr as the logic makes it: up 0.3 ns after ref falls, down 0.3 ns after the next ref rise,
* so every pulse starts while clr is still high
vclrb clrb 0 pulse({vdd} 0 30.3n 80p 80p 9.9n 20n)
xcip clr clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcin clr clrb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

vpw vdd vdd_l 0
xlw ref up dn clr slip ibn vdd_l 0 lockwin

* logic input on slip
xsip sl slip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsin sl slip 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strobes: where the logic samples slip (9.9 ns into the cycle, at ref's falling edge) and where
* slip must be clear again (14.5 ns); windows start at cycle 2, after the first clr, since the latch
* powers up in either state
vsh sth 0 pulse(0 1 29.9n 10p 10p 0.5n 20n)
vsc stc 0 pulse(0 1 34.5n 10p 10p 0.5n 20n)
vsg stg 0 pulse(0 1 22.0n 10p 10p 0.5n 20n)
vwl wl 0 pwl(0 0 60n 0 60.01n 1 820n 1 820.01n 0 4300n 0 4300.01n 1 4340n 1 4340.01n 0)
vwu wu 0 pwl(0 0 820n 0 820.01n 1 2440n 1 2440.01n 0)
vwd wd 0 pwl(0 0 2440n 0 2440.01n 1 4060n 1 4060.01n 0)
vw5 w5 0 pwl(0 0 4060n 0 4060.01n 1 4180n 1 4180.01n 0)
vw2 w2 0 pwl(0 0 4180n 0 4180.01n 1 4300n 1 4300.01n 0)
vwa wa 0 pwl(0 0 60n 0 60.01n 1 4340n 1 4340.01n 0)

* span cases: cycles whose sample (wsh, wsl) or clear strobe (wch, wcl) must read slip high or low.
* Left out are the dn's own sample (3.9 ns into the pulse, too near the threshold's upper limit) and
* the clear strobes at 4554.5 and 4714.5 ns, where a pulse ends inside the clear or is only one
* threshold old.
vwsh wsh 0 pwl(0 0 4340n 0 4340.01n 1 4380n 1 4380.01n 0 4420n 0 4420.01n 1 4440n 1 4440.01n 0
+ 4480n 0 4480.01n 1 4600n 1 4600.01n 0 4660n 0 4660.01n 1 4760n 1 4760.01n 0)
vwsl wsl 0 pwl(0 0 4380n 0 4380.01n 1 4400n 1 4400.01n 0 4440n 0 4440.01n 1 4480n 1 4480.01n 0
+ 4600n 0 4600.01n 1 4660n 1 4660.01n 0 4760n 0 4760.01n 1)
vwch wch 0 pwl(0 0 4340n 0 4340.01n 1 4360n 1 4360.01n 0 4400n 0 4400.01n 1 4420n 1 4420.01n 0
+ 4500n 0 4500.01n 1 4540n 1 4540.01n 0 4560n 0 4560.01n 1 4580n 1 4580.01n 0
+ 4660n 0 4660.01n 1 4700n 1 4700.01n 0 4720n 0 4720.01n 1 4740n 1 4740.01n 0)
vwcl wcl 0 pwl(0 0 4360n 0 4360.01n 1 4400n 1 4400.01n 0 4420n 0 4420.01n 1 4500n 1 4500.01n 0
+ 4580n 0 4580.01n 1 4660n 1 4660.01n 0 4740n 0 4740.01n 1)

.control
set num_threads=1
tran 5p 4780n 0 0.1n

meas tran vdd_v avg v(vdd) from=60n to=820n
let half = vdd_v/2
let held = v(slip) gt half
let vgf_s = v(xlw.vgf)*v(stg)

* sampled sets in each window, and slip left over after the clear
meas tran one integ v(sth) from=820n to=2440n
let cycle = one/81
let n_lock = held*v(sth)*v(wl)
let n_up = held*v(sth)*v(wu)
let n_dn = held*v(sth)*v(wd)
let n_e5 = held*v(sth)*v(w5)
let n_e2 = held*v(sth)*v(w2)
let n_clr = held*v(stc)*v(wa)
meas tran i_lock integ n_lock from=0 to=4340n
meas tran i_up integ n_up from=0 to=4340n
meas tran i_dn integ n_dn from=0 to=4340n
meas tran i_e5 integ n_e5 from=0 to=4340n
meas tran i_e2 integ n_e2 from=0 to=4340n
meas tran i_clr integ n_clr from=0 to=4340n
let lock_sets = floor(i_lock/cycle + 0.5)
let up_sets = floor(i_up/cycle + 0.5)
let dn_sets = floor(i_dn/cycle + 0.5)
let e5_sets = floor(i_e5/cycle + 0.5)
let e2_sets = floor(i_e2/cycle + 0.5)
let clr_fails = floor(i_clr/cycle + 0.5)

* first set in each sweep, and the width of the pulse that caused it
meas tran tu when v(slip)=$&half rise=1 from=820n to=2440n
meas tran td when v(slip)=$&half rise=1 from=2440n to=4060n
let ku = floor((tu - 820n)/20n)
let kd = floor((td - 2430n)/20n)
let su = 820n + ku*20n - 1n
let sd = 2430n + kd*20n
meas tran wu trig v(up) val=$&half rise=1 td=$&su targ v(up) val=$&half fall=1 td=$&su
meas tran wd trig v(dn) val=$&half rise=1 td=$&sd targ v(dn) val=$&half fall=1 td=$&sd
let threshold_ns = wu*1e9
let threshold_dn_ns = wd*1e9

* every wider pulse after the first set must set too
let missed_sets = abs(up_sets - (81 - ku)) + abs(dn_sets - (81 - kd))

* 5 ns errors of either sign set slip in each of their six cycles, 2 ns errors in none
let error_fails = abs(e5_sets - 6) + e2_sets

* span cases: strobes that read slip at the wrong level. ngspice integrates a window that runs
* past the end of the run without an error, so a strobe of the 41 that the run does not reach counts
* as a miss too.
let n_span = (1 - held)*(v(wsh)*v(sth) + v(wch)*v(stc)) + held*(v(wsl)*v(sth) + v(wcl)*v(stc))
let n_seen = (v(wsh) + v(wsl))*v(sth) + (v(wch) + v(wcl))*v(stc)
meas tran i_span integ n_span from=4340n to=4780n
meas tran i_seen integ n_seen from=4340n to=4780n
let span_misses = floor(i_span/cycle + 0.5) + abs(floor(i_seen/cycle + 0.5) - 41)

* clear pulse width, at the first clr after settling
meas tran tcs when v(xlw.clrp)=$&half fall=1 from=790n
meas tran tce when v(xlw.clrp)=$&half rise=1 from=790n
let clear_ns = (tce - tcs)*1e9

* servo settling from power-up: the ramp gate, sampled 2 ns after each ref edge (mid-ramp),
* against its value there over the last ten locked cycles; the last sample more than 1 mV off
meas tran s_one integ v(stg) from=620n to=820n
meas tran s_vgf integ vgf_s from=620n to=820n
let vgf_end = s_vgf/s_one
let vgf_dev = abs(v(xlw.vgf) - vgf_end)*v(stg)
meas tran tsettle when vgf_dev=1m fall=last from=0 to=820n
let settle_ns = tsettle*1e9

meas tran ipw avg i(vpw) from=620n to=820n
let power_uw = ipw*vdd_v*1e6

print threshold_ns threshold_dn_ns lock_sets missed_sets clr_fails error_fails clear_ns settle_ns power_uw span_misses

* CPU of this run, read by ps from ngspice's own process id ($$ in a control block)
set pid = $$
shell ps --no-headers -o cputimes -p $pid | xargs -r echo cpu_s "="
.endc
.end
