# Arc states at ss_125C_1v60

Model section ss, 1.6 V, 125 C. Made by `sortarc report` from the records of `make lib`. Each state's delays are read from its own tables at the first, middle and last slew of the grid and at its last load. Rank 1 is the slowest state by the mean of the three, and states within 5% or 2 ps share a rank. The default arc of each sense and edge is marked. States are ranked under the lumped load only, because the pi ranking is not built yet.

## sky130_fd_sc_hd__fa_1

Slews 10, 122.5 and 1500 ps, load 163.9 fF.

### A to COUT

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| B&!CIN | positive_unate | 1752.1 / 1792.3 / 2094.7 | 1 | 1317.2 / 1364.8 / 1879.3 | 1 |
| !B&CIN | positive_unate | 1751.7 / 1793.4 / 2097.5 | 1 (default) | 1325.7 / 1370.8 / 1884.1 | 1 (default) |

### A to SUM

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !B&!CIN | positive_unate | 1734.1 / 1778.5 / 2068.7 | 3 | 1477.6 / 1518.7 / 1962.6 | 1 (default) |
| B&!CIN | negative_unate | 2156.2 / 2203.8 / 2712.3 | 1 | 1299.0 / 1341.0 / 1641.0 | 2 |
| !B&CIN | negative_unate | 2164.6 / 2211.0 / 2718.9 | 1 (default) | 1314.0 / 1354.9 / 1655.9 | 2 (default) |
| B&CIN | positive_unate | 1784.9 / 1822.4 / 2091.0 | 3 (default) | 1263.7 / 1313.4 / 1823.4 | 2 |

### B to COUT

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| A&!CIN | positive_unate | 1753.5 / 1796.6 / 2111.3 | 1 (default) | 1302.5 / 1343.7 / 1843.4 | 1 |
| !A&CIN | positive_unate | 1753.0 / 1794.6 / 2083.5 | 1 | 1343.6 / 1372.8 / 1958.2 | 1 (default) |

### B to SUM

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !A&!CIN | positive_unate | 1722.5 / 1768.9 / 2044.2 | 3 | 1480.6 / 1516.2 / 2016.9 | 1 (default) |
| A&!CIN | negative_unate | 2134.3 / 2176.7 / 2661.1 | 1 | 1298.8 / 1341.6 / 1657.5 | 2 |
| !A&CIN | negative_unate | 2179.0 / 2209.0 / 2792.1 | 1 (default) | 1348.8 / 1392.2 / 1659.9 | 2 (default) |
| A&CIN | positive_unate | 1783.5 / 1822.7 / 2125.0 | 3 (default) | 1222.1 / 1269.4 / 1764.2 | 2 |

### CIN to COUT

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| A&!B | positive_unate | 1745.2 / 1789.1 / 2097.6 | 1 | 1291.1 / 1327.1 / 1907.5 | 1 |
| !A&B | positive_unate | 1747.3 / 1791.0 / 2099.6 | 1 (default) | 1302.1 / 1339.3 / 1927.7 | 1 (default) |

### CIN to SUM

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !A&!B | positive_unate | 1728.2 / 1772.3 / 2027.0 | 3 | 1469.9 / 1480.3 / 2028.1 | 1 (default) |
| A&!B | negative_unate | 2120.2 / 2156.2 / 2725.5 | 1 | 1301.1 / 1341.1 / 1630.1 | 2 |
| !A&B | negative_unate | 2139.1 / 2176.4 / 2757.9 | 1 (default) | 1345.1 / 1385.4 / 1671.7 | 2 (default) |
| A&B | positive_unate | 1778.5 / 1816.9 / 2114.2 | 3 (default) | 1204.4 / 1247.6 / 1723.1 | 2 |

## sky130_fd_sc_hd__maj3_1

Slews 10, 122.5 and 1500 ps, load 164.8 fF.

### A to X

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| B&!C | positive_unate | 1752.1 / 1792.3 / 2085.5 | 1 (default) | 1293.5 / 1339.4 / 1849.8 | 1 (default) |
| !B&C | positive_unate | 1749.9 / 1790.1 / 2086.6 | 1 | 1282.7 / 1328.0 / 1831.7 | 1 |

### B to X

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| A&!C | positive_unate | 1752.2 / 1795.1 / 2082.8 | 1 | 1281.4 / 1303.1 / 1858.3 | 1 |
| !A&C | positive_unate | 1754.3 / 1796.5 / 2084.4 | 1 (default) | 1294.1 / 1318.5 / 1882.5 | 1 (default) |

### C to X

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| A&!B | positive_unate | 1751.4 / 1794.6 / 2100.0 | 1 (default) | 1267.7 / 1306.3 / 1792.9 | 1 |
| !A&B | positive_unate | 1753.5 / 1793.3 / 2070.1 | 1 | 1311.2 / 1341.9 / 1922.6 | 1 (default) |

## sky130_fd_sc_hd__xnor2_2

Slews 10, 122.5 and 1500 ps, load 126.4 fF.

### A to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !B | negative_unate | 1409.8 / 1458.8 / 1979.8 | 1 (default) | 626.5 / 665.6 / 1112.5 | 1 (default) |
| B | positive_unate | 699.6 / 737.7 / 909.7 | 2 (default) | 671.3 / 723.5 / 1087.0 | 1 (default) |

### B to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !A | negative_unate | 1394.5 / 1440.3 / 2030.1 | 1 (default) | 613.6 / 654.1 / 1098.0 | 1 (default) |
| A | positive_unate | 694.2 / 734.6 / 896.6 | 2 (default) | 661.1 / 712.3 / 1037.0 | 1 (default) |

## sky130_fd_sc_hd__a2bb2oi_1

Slews 10, 122.5 and 1500 ps, load 72.34 fF.

### A1_N to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !A2_N&!B1&!B2 | positive_unate | 1173.7 / 1217.6 / 1380.7 | 3 | 524.7 / 569.6 / 925.9 | 1 |
| !A2_N&B1&!B2 | positive_unate | 1593.1 / 1636.5 / 1794.4 | 1 | 525.0 / 570.0 / 926.3 | 1 |
| !A2_N&!B1&B2 | positive_unate | 1619.6 / 1663.0 / 1820.9 | 1 (default) | 525.5 / 570.4 / 926.8 | 1 (default) |

### A2_N to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !A1_N&!B1&!B2 | positive_unate | 1165.6 / 1206.0 / 1329.4 | 3 | 508.6 / 549.5 / 916.9 | 1 |
| !A1_N&B1&!B2 | positive_unate | 1585.4 / 1625.1 / 1742.4 | 1 | 508.9 / 549.9 / 917.3 | 1 |
| !A1_N&!B1&B2 | positive_unate | 1611.8 / 1651.6 / 1768.9 | 1 (default) | 509.4 / 550.4 / 917.9 | 1 (default) |

### B1 to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| A1_N&!A2_N&B2 | negative_unate | 1602.1 / 1651.8 / 2173.5 | 1 (default) | 708.6 / 747.4 / 1198.7 | 1 |
| !A1_N&A2_N&B2 | negative_unate | 1602.1 / 1651.8 / 2173.5 | 1 | 708.6 / 747.4 / 1198.7 | 1 |
| A1_N&A2_N&B2 | negative_unate | 1601.1 / 1651.1 / 2173.1 | 1 | 708.6 / 747.5 / 1198.7 | 1 (default) |

### B2 to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| A1_N&!A2_N&B1 | negative_unate | 1581.4 / 1631.5 / 2149.4 | 1 (default) | 703.6 / 745.4 / 1284.5 | 1 |
| !A1_N&A2_N&B1 | negative_unate | 1581.4 / 1631.5 / 2149.4 | 1 | 703.6 / 745.4 / 1284.5 | 1 |
| A1_N&A2_N&B1 | negative_unate | 1580.4 / 1630.7 / 2148.9 | 1 | 703.6 / 745.5 / 1284.5 | 1 (default) |

## sky130_fd_sc_hd__mux2i_1

Slews 10, 122.5 and 1500 ps, load 72.34 fF.

### A0 to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !A1&!S | negative_unate | 1568.5 / 1614.7 / 2200.5 | 1 | 706.0 / 749.3 / 1287.2 | 1 (default) |
| A1&!S | negative_unate | 1592.3 / 1638.5 / 2224.3 | 1 (default) | 690.9 / 734.2 / 1272.2 | 1 |

### A1 to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !A0&S | negative_unate | 1568.2 / 1614.6 / 2200.4 | 1 | 706.2 / 749.4 / 1287.2 | 1 (default) |
| A0&S | negative_unate | 1592.2 / 1638.6 / 2224.3 | 1 (default) | 691.2 / 734.4 / 1272.3 | 1 |

### S to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| A0&!A1 | positive_unate | 1625.0 / 1667.9 / 1783.5 | 2 (default) | 759.0 / 811.1 / 1123.6 | 1 (default) |
| !A0&A1 | negative_unate | 1600.4 / 1650.0 / 2172.1 | 1 (default) | 708.7 / 747.5 / 1199.2 | 1 (default) |

## sky130_fd_sc_hd__inv_1

Slews 10, 122.5 and 1500 ps, load 187.7 fF.

### A to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| (none) | negative_unate | 1848.8 / 1903.0 / 2570.6 | 1 (default) | 956.6 / 1003.2 / 1589.5 | 1 (default) |

## sky130_fd_sc_hd__buf_1

Slews 10, 122.5 and 1500 ps, load 130.9 fF.

### A to X

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| (none) | positive_unate | 1682.1 / 1723.0 / 1861.7 | 1 (default) | 937.6 / 988.8 / 1301.7 | 1 (default) |
