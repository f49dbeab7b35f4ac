Gorset lock window: slip threshold for up and dn pulses, and clearing by clr
.include ../cells/lockwin.sp

vdd vdd 0 {vdd}

* PFD-like pulses behind kit inverters. Ten locked cycles with 0.2 ns on both, then up swept
* from 2.0 ns in 25 ps steps with a 0.2 ns dn at its end (reset overlap), then the same for dn.
* A pulse starts 1 ns into each 20 ns cycle, starting at 20 ns.
vupb upb 0 pwl(0 {vdd} 21.000n {vdd} 21.050n 0 21.200n 0 21.250n {vdd} 
+ 41.000n {vdd} 41.050n 0 41.200n 0 41.250n {vdd} 61.000n {vdd} 61.050n 0 61.200n 0 61.250n {vdd} 
+ 81.000n {vdd} 81.050n 0 81.200n 0 81.250n {vdd} 
+ 101.000n {vdd} 101.050n 0 101.200n 0 101.250n {vdd} 
+ 121.000n {vdd} 121.050n 0 121.200n 0 121.250n {vdd} 
+ 141.000n {vdd} 141.050n 0 141.200n 0 141.250n {vdd} 
+ 161.000n {vdd} 161.050n 0 161.200n 0 161.250n {vdd} 
+ 181.000n {vdd} 181.050n 0 181.200n 0 181.250n {vdd} 
+ 201.000n {vdd} 201.050n 0 201.200n 0 201.250n {vdd} 
+ 221.000n {vdd} 221.050n 0 223.000n 0 223.050n {vdd} 
+ 241.000n {vdd} 241.050n 0 243.025n 0 243.075n {vdd} 
+ 261.000n {vdd} 261.050n 0 263.050n 0 263.100n {vdd} 
+ 281.000n {vdd} 281.050n 0 283.075n 0 283.125n {vdd} 
+ 301.000n {vdd} 301.050n 0 303.100n 0 303.150n {vdd} 
+ 321.000n {vdd} 321.050n 0 323.125n 0 323.175n {vdd} 
+ 341.000n {vdd} 341.050n 0 343.150n 0 343.200n {vdd} 
+ 361.000n {vdd} 361.050n 0 363.175n 0 363.225n {vdd} 
+ 381.000n {vdd} 381.050n 0 383.200n 0 383.250n {vdd} 
+ 401.000n {vdd} 401.050n 0 403.225n 0 403.275n {vdd} 
+ 421.000n {vdd} 421.050n 0 423.250n 0 423.300n {vdd} 
+ 441.000n {vdd} 441.050n 0 443.275n 0 443.325n {vdd} 
+ 461.000n {vdd} 461.050n 0 463.300n 0 463.350n {vdd} 
+ 481.000n {vdd} 481.050n 0 483.325n 0 483.375n {vdd} 
+ 501.000n {vdd} 501.050n 0 503.350n 0 503.400n {vdd} 
+ 521.000n {vdd} 521.050n 0 523.375n 0 523.425n {vdd} 
+ 541.000n {vdd} 541.050n 0 543.400n 0 543.450n {vdd} 
+ 561.000n {vdd} 561.050n 0 563.425n 0 563.475n {vdd} 
+ 581.000n {vdd} 581.050n 0 583.450n 0 583.500n {vdd} 
+ 601.000n {vdd} 601.050n 0 603.475n 0 603.525n {vdd} 
+ 621.000n {vdd} 621.050n 0 623.500n 0 623.550n {vdd} 
+ 641.000n {vdd} 641.050n 0 643.525n 0 643.575n {vdd} 
+ 661.000n {vdd} 661.050n 0 663.550n 0 663.600n {vdd} 
+ 681.000n {vdd} 681.050n 0 683.575n 0 683.625n {vdd} 
+ 701.000n {vdd} 701.050n 0 703.600n 0 703.650n {vdd} 
+ 721.000n {vdd} 721.050n 0 723.625n 0 723.675n {vdd} 
+ 741.000n {vdd} 741.050n 0 743.650n 0 743.700n {vdd} 
+ 761.000n {vdd} 761.050n 0 763.675n 0 763.725n {vdd} 
+ 781.000n {vdd} 781.050n 0 783.700n 0 783.750n {vdd} 
+ 801.000n {vdd} 801.050n 0 803.725n 0 803.775n {vdd} 
+ 821.000n {vdd} 821.050n 0 823.750n 0 823.800n {vdd} 
+ 841.000n {vdd} 841.050n 0 843.775n 0 843.825n {vdd} 
+ 861.000n {vdd} 861.050n 0 863.800n 0 863.850n {vdd} 
+ 881.000n {vdd} 881.050n 0 883.825n 0 883.875n {vdd} 
+ 901.000n {vdd} 901.050n 0 903.850n 0 903.900n {vdd} 
+ 921.000n {vdd} 921.050n 0 923.875n 0 923.925n {vdd} 
+ 941.000n {vdd} 941.050n 0 943.900n 0 943.950n {vdd} 
+ 961.000n {vdd} 961.050n 0 963.925n 0 963.975n {vdd} 
+ 981.000n {vdd} 981.050n 0 983.950n 0 984.000n {vdd} 
+ 1001.000n {vdd} 1001.050n 0 1003.975n 0 1004.025n {vdd} 
+ 1021.000n {vdd} 1021.050n 0 1024.000n 0 1024.050n {vdd} 
+ 1041.000n {vdd} 1041.050n 0 1044.025n 0 1044.075n {vdd} 
+ 1061.000n {vdd} 1061.050n 0 1064.050n 0 1064.100n {vdd} 
+ 1081.000n {vdd} 1081.050n 0 1084.075n 0 1084.125n {vdd} 
+ 1101.000n {vdd} 1101.050n 0 1104.100n 0 1104.150n {vdd} 
+ 1121.000n {vdd} 1121.050n 0 1124.125n 0 1124.175n {vdd} 
+ 1141.000n {vdd} 1141.050n 0 1144.150n 0 1144.200n {vdd} 
+ 1161.000n {vdd} 1161.050n 0 1164.175n 0 1164.225n {vdd} 
+ 1181.000n {vdd} 1181.050n 0 1184.200n 0 1184.250n {vdd} 
+ 1201.000n {vdd} 1201.050n 0 1204.225n 0 1204.275n {vdd} 
+ 1221.000n {vdd} 1221.050n 0 1224.250n 0 1224.300n {vdd} 
+ 1241.000n {vdd} 1241.050n 0 1244.275n 0 1244.325n {vdd} 
+ 1261.000n {vdd} 1261.050n 0 1264.300n 0 1264.350n {vdd} 
+ 1281.000n {vdd} 1281.050n 0 1284.325n 0 1284.375n {vdd} 
+ 1301.000n {vdd} 1301.050n 0 1304.350n 0 1304.400n {vdd} 
+ 1321.000n {vdd} 1321.050n 0 1324.375n 0 1324.425n {vdd} 
+ 1341.000n {vdd} 1341.050n 0 1344.400n 0 1344.450n {vdd} 
+ 1361.000n {vdd} 1361.050n 0 1364.425n 0 1364.475n {vdd} 
+ 1381.000n {vdd} 1381.050n 0 1384.450n 0 1384.500n {vdd} 
+ 1401.000n {vdd} 1401.050n 0 1404.475n 0 1404.525n {vdd} 
+ 1421.000n {vdd} 1421.050n 0 1424.500n 0 1424.550n {vdd} 
+ 1441.000n {vdd} 1441.050n 0 1444.525n 0 1444.575n {vdd} 
+ 1461.000n {vdd} 1461.050n 0 1464.550n 0 1464.600n {vdd} 
+ 1481.000n {vdd} 1481.050n 0 1484.575n 0 1484.625n {vdd} 
+ 1501.000n {vdd} 1501.050n 0 1504.600n 0 1504.650n {vdd} 
+ 1521.000n {vdd} 1521.050n 0 1524.625n 0 1524.675n {vdd} 
+ 1541.000n {vdd} 1541.050n 0 1544.650n 0 1544.700n {vdd} 
+ 1561.000n {vdd} 1561.050n 0 1564.675n 0 1564.725n {vdd} 
+ 1581.000n {vdd} 1581.050n 0 1584.700n 0 1584.750n {vdd} 
+ 1601.000n {vdd} 1601.050n 0 1604.725n 0 1604.775n {vdd} 
+ 1621.000n {vdd} 1621.050n 0 1624.750n 0 1624.800n {vdd} 
+ 1641.000n {vdd} 1641.050n 0 1644.775n 0 1644.825n {vdd} 
+ 1661.000n {vdd} 1661.050n 0 1664.800n 0 1664.850n {vdd} 
+ 1681.000n {vdd} 1681.050n 0 1684.825n 0 1684.875n {vdd} 
+ 1701.000n {vdd} 1701.050n 0 1704.850n 0 1704.900n {vdd} 
+ 1721.000n {vdd} 1721.050n 0 1724.875n 0 1724.925n {vdd} 
+ 1741.000n {vdd} 1741.050n 0 1744.900n 0 1744.950n {vdd} 
+ 1761.000n {vdd} 1761.050n 0 1764.925n 0 1764.975n {vdd} 
+ 1781.000n {vdd} 1781.050n 0 1784.950n 0 1785.000n {vdd} 
+ 1801.000n {vdd} 1801.050n 0 1804.975n 0 1805.025n {vdd} 
+ 1821.000n {vdd} 1821.050n 0 1825.000n 0 1825.050n {vdd} 
+ 1841.000n {vdd} 1841.050n 0 1845.025n 0 1845.075n {vdd} 
+ 1861.000n {vdd} 1861.050n 0 1865.050n 0 1865.100n {vdd} 
+ 1881.000n {vdd} 1881.050n 0 1885.075n 0 1885.125n {vdd} 
+ 1901.000n {vdd} 1901.050n 0 1905.100n 0 1905.150n {vdd} 
+ 1921.000n {vdd} 1921.050n 0 1925.125n 0 1925.175n {vdd} 
+ 1941.000n {vdd} 1941.050n 0 1945.150n 0 1945.200n {vdd} 
+ 1961.000n {vdd} 1961.050n 0 1965.175n 0 1965.225n {vdd} 
+ 1981.000n {vdd} 1981.050n 0 1985.200n 0 1985.250n {vdd} 
+ 2001.000n {vdd} 2001.050n 0 2005.225n 0 2005.275n {vdd} 
+ 2021.000n {vdd} 2021.050n 0 2025.250n 0 2025.300n {vdd} 
+ 2041.000n {vdd} 2041.050n 0 2045.275n 0 2045.325n {vdd} 
+ 2061.000n {vdd} 2061.050n 0 2065.300n 0 2065.350n {vdd} 
+ 2081.000n {vdd} 2081.050n 0 2085.325n 0 2085.375n {vdd} 
+ 2101.000n {vdd} 2101.050n 0 2105.350n 0 2105.400n {vdd} 
+ 2121.000n {vdd} 2121.050n 0 2125.375n 0 2125.425n {vdd} 
+ 2141.000n {vdd} 2141.050n 0 2145.400n 0 2145.450n {vdd} 
+ 2161.000n {vdd} 2161.050n 0 2165.425n 0 2165.475n {vdd} 
+ 2181.000n {vdd} 2181.050n 0 2185.450n 0 2185.500n {vdd} 
+ 2201.000n {vdd} 2201.050n 0 2205.475n 0 2205.525n {vdd} 
+ 2222.800n {vdd} 2222.850n 0 2223.000n 0 2223.050n {vdd} 
+ 2242.825n {vdd} 2242.875n 0 2243.025n 0 2243.075n {vdd} 
+ 2262.850n {vdd} 2262.900n 0 2263.050n 0 2263.100n {vdd} 
+ 2282.875n {vdd} 2282.925n 0 2283.075n 0 2283.125n {vdd} 
+ 2302.900n {vdd} 2302.950n 0 2303.100n 0 2303.150n {vdd} 
+ 2322.925n {vdd} 2322.975n 0 2323.125n 0 2323.175n {vdd} 
+ 2342.950n {vdd} 2343.000n 0 2343.150n 0 2343.200n {vdd} 
+ 2362.975n {vdd} 2363.025n 0 2363.175n 0 2363.225n {vdd} 
+ 2383.000n {vdd} 2383.050n 0 2383.200n 0 2383.250n {vdd} 
+ 2403.025n {vdd} 2403.075n 0 2403.225n 0 2403.275n {vdd} 
+ 2423.050n {vdd} 2423.100n 0 2423.250n 0 2423.300n {vdd} 
+ 2443.075n {vdd} 2443.125n 0 2443.275n 0 2443.325n {vdd} 
+ 2463.100n {vdd} 2463.150n 0 2463.300n 0 2463.350n {vdd} 
+ 2483.125n {vdd} 2483.175n 0 2483.325n 0 2483.375n {vdd} 
+ 2503.150n {vdd} 2503.200n 0 2503.350n 0 2503.400n {vdd} 
+ 2523.175n {vdd} 2523.225n 0 2523.375n 0 2523.425n {vdd} 
+ 2543.200n {vdd} 2543.250n 0 2543.400n 0 2543.450n {vdd} 
+ 2563.225n {vdd} 2563.275n 0 2563.425n 0 2563.475n {vdd} 
+ 2583.250n {vdd} 2583.300n 0 2583.450n 0 2583.500n {vdd} 
+ 2603.275n {vdd} 2603.325n 0 2603.475n 0 2603.525n {vdd} 
+ 2623.300n {vdd} 2623.350n 0 2623.500n 0 2623.550n {vdd} 
+ 2643.325n {vdd} 2643.375n 0 2643.525n 0 2643.575n {vdd} 
+ 2663.350n {vdd} 2663.400n 0 2663.550n 0 2663.600n {vdd} 
+ 2683.375n {vdd} 2683.425n 0 2683.575n 0 2683.625n {vdd} 
+ 2703.400n {vdd} 2703.450n 0 2703.600n 0 2703.650n {vdd} 
+ 2723.425n {vdd} 2723.475n 0 2723.625n 0 2723.675n {vdd} 
+ 2743.450n {vdd} 2743.500n 0 2743.650n 0 2743.700n {vdd} 
+ 2763.475n {vdd} 2763.525n 0 2763.675n 0 2763.725n {vdd} 
+ 2783.500n {vdd} 2783.550n 0 2783.700n 0 2783.750n {vdd} 
+ 2803.525n {vdd} 2803.575n 0 2803.725n 0 2803.775n {vdd} 
+ 2823.550n {vdd} 2823.600n 0 2823.750n 0 2823.800n {vdd} 
+ 2843.575n {vdd} 2843.625n 0 2843.775n 0 2843.825n {vdd} 
+ 2863.600n {vdd} 2863.650n 0 2863.800n 0 2863.850n {vdd} 
+ 2883.625n {vdd} 2883.675n 0 2883.825n 0 2883.875n {vdd} 
+ 2903.650n {vdd} 2903.700n 0 2903.850n 0 2903.900n {vdd} 
+ 2923.675n {vdd} 2923.725n 0 2923.875n 0 2923.925n {vdd} 
+ 2943.700n {vdd} 2943.750n 0 2943.900n 0 2943.950n {vdd} 
+ 2963.725n {vdd} 2963.775n 0 2963.925n 0 2963.975n {vdd} 
+ 2983.750n {vdd} 2983.800n 0 2983.950n 0 2984.000n {vdd} 
+ 3003.775n {vdd} 3003.825n 0 3003.975n 0 3004.025n {vdd} 
+ 3023.800n {vdd} 3023.850n 0 3024.000n 0 3024.050n {vdd} 
+ 3043.825n {vdd} 3043.875n 0 3044.025n 0 3044.075n {vdd} 
+ 3063.850n {vdd} 3063.900n 0 3064.050n 0 3064.100n {vdd} 
+ 3083.875n {vdd} 3083.925n 0 3084.075n 0 3084.125n {vdd} 
+ 3103.900n {vdd} 3103.950n 0 3104.100n 0 3104.150n {vdd} 
+ 3123.925n {vdd} 3123.975n 0 3124.125n 0 3124.175n {vdd} 
+ 3143.950n {vdd} 3144.000n 0 3144.150n 0 3144.200n {vdd} 
+ 3163.975n {vdd} 3164.025n 0 3164.175n 0 3164.225n {vdd} 
+ 3184.000n {vdd} 3184.050n 0 3184.200n 0 3184.250n {vdd} 
+ 3204.025n {vdd} 3204.075n 0 3204.225n 0 3204.275n {vdd} 
+ 3224.050n {vdd} 3224.100n 0 3224.250n 0 3224.300n {vdd} 
+ 3244.075n {vdd} 3244.125n 0 3244.275n 0 3244.325n {vdd} 
+ 3264.100n {vdd} 3264.150n 0 3264.300n 0 3264.350n {vdd} 
+ 3284.125n {vdd} 3284.175n 0 3284.325n 0 3284.375n {vdd} 
+ 3304.150n {vdd} 3304.200n 0 3304.350n 0 3304.400n {vdd} 
+ 3324.175n {vdd} 3324.225n 0 3324.375n 0 3324.425n {vdd} 
+ 3344.200n {vdd} 3344.250n 0 3344.400n 0 3344.450n {vdd} 
+ 3364.225n {vdd} 3364.275n 0 3364.425n 0 3364.475n {vdd} 
+ 3384.250n {vdd} 3384.300n 0 3384.450n 0 3384.500n {vdd} 
+ 3404.275n {vdd} 3404.325n 0 3404.475n 0 3404.525n {vdd} 
+ 3424.300n {vdd} 3424.350n 0 3424.500n 0 3424.550n {vdd} 
+ 3444.325n {vdd} 3444.375n 0 3444.525n 0 3444.575n {vdd} 
+ 3464.350n {vdd} 3464.400n 0 3464.550n 0 3464.600n {vdd} 
+ 3484.375n {vdd} 3484.425n 0 3484.575n 0 3484.625n {vdd} 
+ 3504.400n {vdd} 3504.450n 0 3504.600n 0 3504.650n {vdd} 
+ 3524.425n {vdd} 3524.475n 0 3524.625n 0 3524.675n {vdd} 
+ 3544.450n {vdd} 3544.500n 0 3544.650n 0 3544.700n {vdd} 
+ 3564.475n {vdd} 3564.525n 0 3564.675n 0 3564.725n {vdd} 
+ 3584.500n {vdd} 3584.550n 0 3584.700n 0 3584.750n {vdd} 
+ 3604.525n {vdd} 3604.575n 0 3604.725n 0 3604.775n {vdd} 
+ 3624.550n {vdd} 3624.600n 0 3624.750n 0 3624.800n {vdd} 
+ 3644.575n {vdd} 3644.625n 0 3644.775n 0 3644.825n {vdd} 
+ 3664.600n {vdd} 3664.650n 0 3664.800n 0 3664.850n {vdd} 
+ 3684.625n {vdd} 3684.675n 0 3684.825n 0 3684.875n {vdd} 
+ 3704.650n {vdd} 3704.700n 0 3704.850n 0 3704.900n {vdd} 
+ 3724.675n {vdd} 3724.725n 0 3724.875n 0 3724.925n {vdd} 
+ 3744.700n {vdd} 3744.750n 0 3744.900n 0 3744.950n {vdd} 
+ 3764.725n {vdd} 3764.775n 0 3764.925n 0 3764.975n {vdd} 
+ 3784.750n {vdd} 3784.800n 0 3784.950n 0 3785.000n {vdd} 
+ 3804.775n {vdd} 3804.825n 0 3804.975n 0 3805.025n {vdd} 
+ 3824.800n {vdd} 3824.850n 0 3825.000n 0 3825.050n {vdd} 
+ 3844.825n {vdd} 3844.875n 0 3845.025n 0 3845.075n {vdd} 
+ 3864.850n {vdd} 3864.900n 0 3865.050n 0 3865.100n {vdd} 
+ 3884.875n {vdd} 3884.925n 0 3885.075n 0 3885.125n {vdd} 
+ 3904.900n {vdd} 3904.950n 0 3905.100n 0 3905.150n {vdd} 
+ 3924.925n {vdd} 3924.975n 0 3925.125n 0 3925.175n {vdd} 
+ 3944.950n {vdd} 3945.000n 0 3945.150n 0 3945.200n {vdd} 
+ 3964.975n {vdd} 3965.025n 0 3965.175n 0 3965.225n {vdd} 
+ 3985.000n {vdd} 3985.050n 0 3985.200n 0 3985.250n {vdd} 
+ 4005.025n {vdd} 4005.075n 0 4005.225n 0 4005.275n {vdd} 
+ 4025.050n {vdd} 4025.100n 0 4025.250n 0 4025.300n {vdd} 
+ 4045.075n {vdd} 4045.125n 0 4045.275n 0 4045.325n {vdd} 
+ 4065.100n {vdd} 4065.150n 0 4065.300n 0 4065.350n {vdd} 
+ 4085.125n {vdd} 4085.175n 0 4085.325n 0 4085.375n {vdd} 
+ 4105.150n {vdd} 4105.200n 0 4105.350n 0 4105.400n {vdd} 
+ 4125.175n {vdd} 4125.225n 0 4125.375n 0 4125.425n {vdd} 
+ 4145.200n {vdd} 4145.250n 0 4145.400n 0 4145.450n {vdd} 
+ 4165.225n {vdd} 4165.275n 0 4165.425n 0 4165.475n {vdd} 
+ 4185.250n {vdd} 4185.300n 0 4185.450n 0 4185.500n {vdd} 
+ 4205.275n {vdd} 4205.325n 0 4205.475n 0 4205.525n {vdd})
vdnb dnb 0 pwl(0 {vdd} 21.000n {vdd} 21.050n 0 21.200n 0 21.250n {vdd} 
+ 41.000n {vdd} 41.050n 0 41.200n 0 41.250n {vdd} 61.000n {vdd} 61.050n 0 61.200n 0 61.250n {vdd} 
+ 81.000n {vdd} 81.050n 0 81.200n 0 81.250n {vdd} 
+ 101.000n {vdd} 101.050n 0 101.200n 0 101.250n {vdd} 
+ 121.000n {vdd} 121.050n 0 121.200n 0 121.250n {vdd} 
+ 141.000n {vdd} 141.050n 0 141.200n 0 141.250n {vdd} 
+ 161.000n {vdd} 161.050n 0 161.200n 0 161.250n {vdd} 
+ 181.000n {vdd} 181.050n 0 181.200n 0 181.250n {vdd} 
+ 201.000n {vdd} 201.050n 0 201.200n 0 201.250n {vdd} 
+ 222.800n {vdd} 222.850n 0 223.000n 0 223.050n {vdd} 
+ 242.825n {vdd} 242.875n 0 243.025n 0 243.075n {vdd} 
+ 262.850n {vdd} 262.900n 0 263.050n 0 263.100n {vdd} 
+ 282.875n {vdd} 282.925n 0 283.075n 0 283.125n {vdd} 
+ 302.900n {vdd} 302.950n 0 303.100n 0 303.150n {vdd} 
+ 322.925n {vdd} 322.975n 0 323.125n 0 323.175n {vdd} 
+ 342.950n {vdd} 343.000n 0 343.150n 0 343.200n {vdd} 
+ 362.975n {vdd} 363.025n 0 363.175n 0 363.225n {vdd} 
+ 383.000n {vdd} 383.050n 0 383.200n 0 383.250n {vdd} 
+ 403.025n {vdd} 403.075n 0 403.225n 0 403.275n {vdd} 
+ 423.050n {vdd} 423.100n 0 423.250n 0 423.300n {vdd} 
+ 443.075n {vdd} 443.125n 0 443.275n 0 443.325n {vdd} 
+ 463.100n {vdd} 463.150n 0 463.300n 0 463.350n {vdd} 
+ 483.125n {vdd} 483.175n 0 483.325n 0 483.375n {vdd} 
+ 503.150n {vdd} 503.200n 0 503.350n 0 503.400n {vdd} 
+ 523.175n {vdd} 523.225n 0 523.375n 0 523.425n {vdd} 
+ 543.200n {vdd} 543.250n 0 543.400n 0 543.450n {vdd} 
+ 563.225n {vdd} 563.275n 0 563.425n 0 563.475n {vdd} 
+ 583.250n {vdd} 583.300n 0 583.450n 0 583.500n {vdd} 
+ 603.275n {vdd} 603.325n 0 603.475n 0 603.525n {vdd} 
+ 623.300n {vdd} 623.350n 0 623.500n 0 623.550n {vdd} 
+ 643.325n {vdd} 643.375n 0 643.525n 0 643.575n {vdd} 
+ 663.350n {vdd} 663.400n 0 663.550n 0 663.600n {vdd} 
+ 683.375n {vdd} 683.425n 0 683.575n 0 683.625n {vdd} 
+ 703.400n {vdd} 703.450n 0 703.600n 0 703.650n {vdd} 
+ 723.425n {vdd} 723.475n 0 723.625n 0 723.675n {vdd} 
+ 743.450n {vdd} 743.500n 0 743.650n 0 743.700n {vdd} 
+ 763.475n {vdd} 763.525n 0 763.675n 0 763.725n {vdd} 
+ 783.500n {vdd} 783.550n 0 783.700n 0 783.750n {vdd} 
+ 803.525n {vdd} 803.575n 0 803.725n 0 803.775n {vdd} 
+ 823.550n {vdd} 823.600n 0 823.750n 0 823.800n {vdd} 
+ 843.575n {vdd} 843.625n 0 843.775n 0 843.825n {vdd} 
+ 863.600n {vdd} 863.650n 0 863.800n 0 863.850n {vdd} 
+ 883.625n {vdd} 883.675n 0 883.825n 0 883.875n {vdd} 
+ 903.650n {vdd} 903.700n 0 903.850n 0 903.900n {vdd} 
+ 923.675n {vdd} 923.725n 0 923.875n 0 923.925n {vdd} 
+ 943.700n {vdd} 943.750n 0 943.900n 0 943.950n {vdd} 
+ 963.725n {vdd} 963.775n 0 963.925n 0 963.975n {vdd} 
+ 983.750n {vdd} 983.800n 0 983.950n 0 984.000n {vdd} 
+ 1003.775n {vdd} 1003.825n 0 1003.975n 0 1004.025n {vdd} 
+ 1023.800n {vdd} 1023.850n 0 1024.000n 0 1024.050n {vdd} 
+ 1043.825n {vdd} 1043.875n 0 1044.025n 0 1044.075n {vdd} 
+ 1063.850n {vdd} 1063.900n 0 1064.050n 0 1064.100n {vdd} 
+ 1083.875n {vdd} 1083.925n 0 1084.075n 0 1084.125n {vdd} 
+ 1103.900n {vdd} 1103.950n 0 1104.100n 0 1104.150n {vdd} 
+ 1123.925n {vdd} 1123.975n 0 1124.125n 0 1124.175n {vdd} 
+ 1143.950n {vdd} 1144.000n 0 1144.150n 0 1144.200n {vdd} 
+ 1163.975n {vdd} 1164.025n 0 1164.175n 0 1164.225n {vdd} 
+ 1184.000n {vdd} 1184.050n 0 1184.200n 0 1184.250n {vdd} 
+ 1204.025n {vdd} 1204.075n 0 1204.225n 0 1204.275n {vdd} 
+ 1224.050n {vdd} 1224.100n 0 1224.250n 0 1224.300n {vdd} 
+ 1244.075n {vdd} 1244.125n 0 1244.275n 0 1244.325n {vdd} 
+ 1264.100n {vdd} 1264.150n 0 1264.300n 0 1264.350n {vdd} 
+ 1284.125n {vdd} 1284.175n 0 1284.325n 0 1284.375n {vdd} 
+ 1304.150n {vdd} 1304.200n 0 1304.350n 0 1304.400n {vdd} 
+ 1324.175n {vdd} 1324.225n 0 1324.375n 0 1324.425n {vdd} 
+ 1344.200n {vdd} 1344.250n 0 1344.400n 0 1344.450n {vdd} 
+ 1364.225n {vdd} 1364.275n 0 1364.425n 0 1364.475n {vdd} 
+ 1384.250n {vdd} 1384.300n 0 1384.450n 0 1384.500n {vdd} 
+ 1404.275n {vdd} 1404.325n 0 1404.475n 0 1404.525n {vdd} 
+ 1424.300n {vdd} 1424.350n 0 1424.500n 0 1424.550n {vdd} 
+ 1444.325n {vdd} 1444.375n 0 1444.525n 0 1444.575n {vdd} 
+ 1464.350n {vdd} 1464.400n 0 1464.550n 0 1464.600n {vdd} 
+ 1484.375n {vdd} 1484.425n 0 1484.575n 0 1484.625n {vdd} 
+ 1504.400n {vdd} 1504.450n 0 1504.600n 0 1504.650n {vdd} 
+ 1524.425n {vdd} 1524.475n 0 1524.625n 0 1524.675n {vdd} 
+ 1544.450n {vdd} 1544.500n 0 1544.650n 0 1544.700n {vdd} 
+ 1564.475n {vdd} 1564.525n 0 1564.675n 0 1564.725n {vdd} 
+ 1584.500n {vdd} 1584.550n 0 1584.700n 0 1584.750n {vdd} 
+ 1604.525n {vdd} 1604.575n 0 1604.725n 0 1604.775n {vdd} 
+ 1624.550n {vdd} 1624.600n 0 1624.750n 0 1624.800n {vdd} 
+ 1644.575n {vdd} 1644.625n 0 1644.775n 0 1644.825n {vdd} 
+ 1664.600n {vdd} 1664.650n 0 1664.800n 0 1664.850n {vdd} 
+ 1684.625n {vdd} 1684.675n 0 1684.825n 0 1684.875n {vdd} 
+ 1704.650n {vdd} 1704.700n 0 1704.850n 0 1704.900n {vdd} 
+ 1724.675n {vdd} 1724.725n 0 1724.875n 0 1724.925n {vdd} 
+ 1744.700n {vdd} 1744.750n 0 1744.900n 0 1744.950n {vdd} 
+ 1764.725n {vdd} 1764.775n 0 1764.925n 0 1764.975n {vdd} 
+ 1784.750n {vdd} 1784.800n 0 1784.950n 0 1785.000n {vdd} 
+ 1804.775n {vdd} 1804.825n 0 1804.975n 0 1805.025n {vdd} 
+ 1824.800n {vdd} 1824.850n 0 1825.000n 0 1825.050n {vdd} 
+ 1844.825n {vdd} 1844.875n 0 1845.025n 0 1845.075n {vdd} 
+ 1864.850n {vdd} 1864.900n 0 1865.050n 0 1865.100n {vdd} 
+ 1884.875n {vdd} 1884.925n 0 1885.075n 0 1885.125n {vdd} 
+ 1904.900n {vdd} 1904.950n 0 1905.100n 0 1905.150n {vdd} 
+ 1924.925n {vdd} 1924.975n 0 1925.125n 0 1925.175n {vdd} 
+ 1944.950n {vdd} 1945.000n 0 1945.150n 0 1945.200n {vdd} 
+ 1964.975n {vdd} 1965.025n 0 1965.175n 0 1965.225n {vdd} 
+ 1985.000n {vdd} 1985.050n 0 1985.200n 0 1985.250n {vdd} 
+ 2005.025n {vdd} 2005.075n 0 2005.225n 0 2005.275n {vdd} 
+ 2025.050n {vdd} 2025.100n 0 2025.250n 0 2025.300n {vdd} 
+ 2045.075n {vdd} 2045.125n 0 2045.275n 0 2045.325n {vdd} 
+ 2065.100n {vdd} 2065.150n 0 2065.300n 0 2065.350n {vdd} 
+ 2085.125n {vdd} 2085.175n 0 2085.325n 0 2085.375n {vdd} 
+ 2105.150n {vdd} 2105.200n 0 2105.350n 0 2105.400n {vdd} 
+ 2125.175n {vdd} 2125.225n 0 2125.375n 0 2125.425n {vdd} 
+ 2145.200n {vdd} 2145.250n 0 2145.400n 0 2145.450n {vdd} 
+ 2165.225n {vdd} 2165.275n 0 2165.425n 0 2165.475n {vdd} 
+ 2185.250n {vdd} 2185.300n 0 2185.450n 0 2185.500n {vdd} 
+ 2205.275n {vdd} 2205.325n 0 2205.475n 0 2205.525n {vdd} 
+ 2221.000n {vdd} 2221.050n 0 2223.000n 0 2223.050n {vdd} 
+ 2241.000n {vdd} 2241.050n 0 2243.025n 0 2243.075n {vdd} 
+ 2261.000n {vdd} 2261.050n 0 2263.050n 0 2263.100n {vdd} 
+ 2281.000n {vdd} 2281.050n 0 2283.075n 0 2283.125n {vdd} 
+ 2301.000n {vdd} 2301.050n 0 2303.100n 0 2303.150n {vdd} 
+ 2321.000n {vdd} 2321.050n 0 2323.125n 0 2323.175n {vdd} 
+ 2341.000n {vdd} 2341.050n 0 2343.150n 0 2343.200n {vdd} 
+ 2361.000n {vdd} 2361.050n 0 2363.175n 0 2363.225n {vdd} 
+ 2381.000n {vdd} 2381.050n 0 2383.200n 0 2383.250n {vdd} 
+ 2401.000n {vdd} 2401.050n 0 2403.225n 0 2403.275n {vdd} 
+ 2421.000n {vdd} 2421.050n 0 2423.250n 0 2423.300n {vdd} 
+ 2441.000n {vdd} 2441.050n 0 2443.275n 0 2443.325n {vdd} 
+ 2461.000n {vdd} 2461.050n 0 2463.300n 0 2463.350n {vdd} 
+ 2481.000n {vdd} 2481.050n 0 2483.325n 0 2483.375n {vdd} 
+ 2501.000n {vdd} 2501.050n 0 2503.350n 0 2503.400n {vdd} 
+ 2521.000n {vdd} 2521.050n 0 2523.375n 0 2523.425n {vdd} 
+ 2541.000n {vdd} 2541.050n 0 2543.400n 0 2543.450n {vdd} 
+ 2561.000n {vdd} 2561.050n 0 2563.425n 0 2563.475n {vdd} 
+ 2581.000n {vdd} 2581.050n 0 2583.450n 0 2583.500n {vdd} 
+ 2601.000n {vdd} 2601.050n 0 2603.475n 0 2603.525n {vdd} 
+ 2621.000n {vdd} 2621.050n 0 2623.500n 0 2623.550n {vdd} 
+ 2641.000n {vdd} 2641.050n 0 2643.525n 0 2643.575n {vdd} 
+ 2661.000n {vdd} 2661.050n 0 2663.550n 0 2663.600n {vdd} 
+ 2681.000n {vdd} 2681.050n 0 2683.575n 0 2683.625n {vdd} 
+ 2701.000n {vdd} 2701.050n 0 2703.600n 0 2703.650n {vdd} 
+ 2721.000n {vdd} 2721.050n 0 2723.625n 0 2723.675n {vdd} 
+ 2741.000n {vdd} 2741.050n 0 2743.650n 0 2743.700n {vdd} 
+ 2761.000n {vdd} 2761.050n 0 2763.675n 0 2763.725n {vdd} 
+ 2781.000n {vdd} 2781.050n 0 2783.700n 0 2783.750n {vdd} 
+ 2801.000n {vdd} 2801.050n 0 2803.725n 0 2803.775n {vdd} 
+ 2821.000n {vdd} 2821.050n 0 2823.750n 0 2823.800n {vdd} 
+ 2841.000n {vdd} 2841.050n 0 2843.775n 0 2843.825n {vdd} 
+ 2861.000n {vdd} 2861.050n 0 2863.800n 0 2863.850n {vdd} 
+ 2881.000n {vdd} 2881.050n 0 2883.825n 0 2883.875n {vdd} 
+ 2901.000n {vdd} 2901.050n 0 2903.850n 0 2903.900n {vdd} 
+ 2921.000n {vdd} 2921.050n 0 2923.875n 0 2923.925n {vdd} 
+ 2941.000n {vdd} 2941.050n 0 2943.900n 0 2943.950n {vdd} 
+ 2961.000n {vdd} 2961.050n 0 2963.925n 0 2963.975n {vdd} 
+ 2981.000n {vdd} 2981.050n 0 2983.950n 0 2984.000n {vdd} 
+ 3001.000n {vdd} 3001.050n 0 3003.975n 0 3004.025n {vdd} 
+ 3021.000n {vdd} 3021.050n 0 3024.000n 0 3024.050n {vdd} 
+ 3041.000n {vdd} 3041.050n 0 3044.025n 0 3044.075n {vdd} 
+ 3061.000n {vdd} 3061.050n 0 3064.050n 0 3064.100n {vdd} 
+ 3081.000n {vdd} 3081.050n 0 3084.075n 0 3084.125n {vdd} 
+ 3101.000n {vdd} 3101.050n 0 3104.100n 0 3104.150n {vdd} 
+ 3121.000n {vdd} 3121.050n 0 3124.125n 0 3124.175n {vdd} 
+ 3141.000n {vdd} 3141.050n 0 3144.150n 0 3144.200n {vdd} 
+ 3161.000n {vdd} 3161.050n 0 3164.175n 0 3164.225n {vdd} 
+ 3181.000n {vdd} 3181.050n 0 3184.200n 0 3184.250n {vdd} 
+ 3201.000n {vdd} 3201.050n 0 3204.225n 0 3204.275n {vdd} 
+ 3221.000n {vdd} 3221.050n 0 3224.250n 0 3224.300n {vdd} 
+ 3241.000n {vdd} 3241.050n 0 3244.275n 0 3244.325n {vdd} 
+ 3261.000n {vdd} 3261.050n 0 3264.300n 0 3264.350n {vdd} 
+ 3281.000n {vdd} 3281.050n 0 3284.325n 0 3284.375n {vdd} 
+ 3301.000n {vdd} 3301.050n 0 3304.350n 0 3304.400n {vdd} 
+ 3321.000n {vdd} 3321.050n 0 3324.375n 0 3324.425n {vdd} 
+ 3341.000n {vdd} 3341.050n 0 3344.400n 0 3344.450n {vdd} 
+ 3361.000n {vdd} 3361.050n 0 3364.425n 0 3364.475n {vdd} 
+ 3381.000n {vdd} 3381.050n 0 3384.450n 0 3384.500n {vdd} 
+ 3401.000n {vdd} 3401.050n 0 3404.475n 0 3404.525n {vdd} 
+ 3421.000n {vdd} 3421.050n 0 3424.500n 0 3424.550n {vdd} 
+ 3441.000n {vdd} 3441.050n 0 3444.525n 0 3444.575n {vdd} 
+ 3461.000n {vdd} 3461.050n 0 3464.550n 0 3464.600n {vdd} 
+ 3481.000n {vdd} 3481.050n 0 3484.575n 0 3484.625n {vdd} 
+ 3501.000n {vdd} 3501.050n 0 3504.600n 0 3504.650n {vdd} 
+ 3521.000n {vdd} 3521.050n 0 3524.625n 0 3524.675n {vdd} 
+ 3541.000n {vdd} 3541.050n 0 3544.650n 0 3544.700n {vdd} 
+ 3561.000n {vdd} 3561.050n 0 3564.675n 0 3564.725n {vdd} 
+ 3581.000n {vdd} 3581.050n 0 3584.700n 0 3584.750n {vdd} 
+ 3601.000n {vdd} 3601.050n 0 3604.725n 0 3604.775n {vdd} 
+ 3621.000n {vdd} 3621.050n 0 3624.750n 0 3624.800n {vdd} 
+ 3641.000n {vdd} 3641.050n 0 3644.775n 0 3644.825n {vdd} 
+ 3661.000n {vdd} 3661.050n 0 3664.800n 0 3664.850n {vdd} 
+ 3681.000n {vdd} 3681.050n 0 3684.825n 0 3684.875n {vdd} 
+ 3701.000n {vdd} 3701.050n 0 3704.850n 0 3704.900n {vdd} 
+ 3721.000n {vdd} 3721.050n 0 3724.875n 0 3724.925n {vdd} 
+ 3741.000n {vdd} 3741.050n 0 3744.900n 0 3744.950n {vdd} 
+ 3761.000n {vdd} 3761.050n 0 3764.925n 0 3764.975n {vdd} 
+ 3781.000n {vdd} 3781.050n 0 3784.950n 0 3785.000n {vdd} 
+ 3801.000n {vdd} 3801.050n 0 3804.975n 0 3805.025n {vdd} 
+ 3821.000n {vdd} 3821.050n 0 3825.000n 0 3825.050n {vdd} 
+ 3841.000n {vdd} 3841.050n 0 3845.025n 0 3845.075n {vdd} 
+ 3861.000n {vdd} 3861.050n 0 3865.050n 0 3865.100n {vdd} 
+ 3881.000n {vdd} 3881.050n 0 3885.075n 0 3885.125n {vdd} 
+ 3901.000n {vdd} 3901.050n 0 3905.100n 0 3905.150n {vdd} 
+ 3921.000n {vdd} 3921.050n 0 3925.125n 0 3925.175n {vdd} 
+ 3941.000n {vdd} 3941.050n 0 3945.150n 0 3945.200n {vdd} 
+ 3961.000n {vdd} 3961.050n 0 3965.175n 0 3965.225n {vdd} 
+ 3981.000n {vdd} 3981.050n 0 3985.200n 0 3985.250n {vdd} 
+ 4001.000n {vdd} 4001.050n 0 4005.225n 0 4005.275n {vdd} 
+ 4021.000n {vdd} 4021.050n 0 4025.250n 0 4025.300n {vdd} 
+ 4041.000n {vdd} 4041.050n 0 4045.275n 0 4045.325n {vdd} 
+ 4061.000n {vdd} 4061.050n 0 4065.300n 0 4065.350n {vdd} 
+ 4081.000n {vdd} 4081.050n 0 4085.325n 0 4085.375n {vdd} 
+ 4101.000n {vdd} 4101.050n 0 4105.350n 0 4105.400n {vdd} 
+ 4121.000n {vdd} 4121.050n 0 4125.375n 0 4125.425n {vdd} 
+ 4141.000n {vdd} 4141.050n 0 4145.400n 0 4145.450n {vdd} 
+ 4161.000n {vdd} 4161.050n 0 4165.425n 0 4165.475n {vdd} 
+ 4181.000n {vdd} 4181.050n 0 4185.450n 0 4185.500n {vdd} 
+ 4201.000n {vdd} 4201.050n 0 4205.475n 0 4205.525n {vdd})
xuip up upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuin up upb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdip dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin dn dnb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clr from the logic, 15 ns to 17 ns into every cycle
vclrb clrb 0 pulse({vdd} 0 35n 80p 80p 2n 20n)
xcip clr clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcin clr clrb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

vpw vdd vdd_l 0
xlw up dn clr slip ibias vdd_l 0 lockwin

* logic input on slip
xsip sl slip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsin sl slip 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strobes: slip held at 13 ns into the cycle, and cleared at 18.5 ns; the locked window
* starts after the first clr, since the latch powers up in either state
vss1 sth 0 pulse(0 1 33n 10p 10p 1n 20n)
vss2 stc 0 pulse(0 1 38.5n 10p 10p 1n 20n)
vwl wl 0 pwl(0 0 40n 0 40.01n 1 220n 1 220.01n 0)
vwu wu 0 pwl(0 0 220n 0 220.01n 1 2220n 1 2220.01n 0)
vwd wd 0 pwl(0 0 2220n 0 2220.01n 1)

.control
set num_threads=1
tran 5p 4220n 0 0.1n

meas tran vdd_v avg v(vdd) from=20n to=200n
let half = vdd_v/2
let held = v(slip) gt half

* cycles with slip set, per window, and any slip left after clr
let n_lock = held*v(sth)*v(wl)
let n_up = held*v(sth)*v(wu)
let n_dn = held*v(sth)*v(wd)
let n_clr = held*v(stc)
meas tran one integ v(sth) from=220n to=2220n
meas tran i_lock integ n_lock from=0 to=4220n
meas tran i_up integ n_up from=0 to=4220n
meas tran i_dn integ n_dn from=0 to=4220n
meas tran i_clr integ n_clr from=0 to=4220n
let cycle = one/100
let lock_sets = floor(i_lock/cycle + 0.5)
let up_sets = floor(i_up/cycle + 0.5)
let dn_sets = floor(i_dn/cycle + 0.5)
let clr_fails = floor(i_clr/cycle + 0.5)

* first set in each sweep, and the width of the pulse that caused it
meas tran tu when v(slip)=$&half rise=1 from=220n to=2220n
meas tran td when v(slip)=$&half rise=1 from=2220n to=4220n
let ku = floor((tu - 220n)/20n)
let kd = floor((td - 220n)/20n)
let su = 220n + ku*20n
let sd = 220n + kd*20n
meas tran wu trig v(up) val=$&half rise=1 td=$&su targ v(up) val=$&half fall=1 td=$&su
meas tran wd trig v(dn) val=$&half rise=1 td=$&sd targ v(dn) val=$&half fall=1 td=$&sd
let threshold_ns = wu*1e9
let threshold_dn_ns = wd*1e9

* every wider pulse after the first set must set too
let missed_sets = abs(up_sets - (100 - ku)) + abs(dn_sets - (2*100 - kd))

meas tran ipw avg i(vpw) from=20n to=220n
let power_uw = ipw*vdd_v*1e6

print threshold_ns threshold_dn_ns lock_sets missed_sets clr_fails power_uw
.endc
.end
