# Arc states at ss_150C_1v60

Model section ss, 1.6 V, 150 C. Made by `sortarc report` from the records of `make lib`. Each state's delays are read from its own tables at the first, middle and last slew of the grid and at its last load. Rank 1 is the slowest state by the mean of the three, and states within 5% or 2 ps share a rank. The default arc of each sense and edge is marked. States are ranked under the lumped load only, because the pi ranking is not built yet.

Extrapolated: 150 C lies beyond the temperature range of the device models, so every figure at this corner is extrapolated.

## sky130_fd_sc_hd__fa_1

Slews 10, 122.5 and 1500 ps, load 163.9 fF.

### A to COUT

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| B&!CIN | positive_unate | 1689.9 / 1728.7 / 2014.9 | 1 | 1331.4 / 1377.0 / 1856.4 | 1 |
| !B&CIN | positive_unate | 1689.4 / 1729.8 / 2017.6 | 1 (default) | 1340.2 / 1382.9 / 1861.5 | 1 (default) |

### A to SUM

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !B&!CIN | positive_unate | 1671.6 / 1714.9 / 1989.0 | 3 | 1489.8 / 1528.7 / 1935.4 | 1 (default) |
| B&!CIN | negative_unate | 2082.7 / 2128.3 / 2599.7 | 1 | 1320.9 / 1362.1 / 1646.4 | 2 |
| !B&CIN | negative_unate | 2090.2 / 2134.4 / 2605.8 | 1 (default) | 1334.3 / 1374.1 / 1659.1 | 2 (default) |
| B&CIN | positive_unate | 1724.2 / 1760.5 / 2011.8 | 3 (default) | 1279.1 / 1326.8 / 1800.5 | 2 |

### B to COUT

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| A&!CIN | positive_unate | 1691.6 / 1733.6 / 2036.7 | 1 (default) | 1318.3 / 1357.6 / 1821.3 | 1 |
| !A&CIN | positive_unate | 1690.3 / 1730.6 / 2002.5 | 1 | 1357.2 / 1384.9 / 1942.6 | 1 (default) |

### B to SUM

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !A&!CIN | positive_unate | 1659.4 / 1704.6 / 1963.5 | 3 | 1493.0 / 1526.6 / 1993.3 | 1 (default) |
| A&!CIN | negative_unate | 2063.2 / 2103.7 / 2548.9 | 1 | 1321.6 / 1363.3 / 1668.2 | 2 |
| !A&CIN | negative_unate | 2103.7 / 2132.3 / 2686.4 | 1 (default) | 1368.0 / 1410.4 / 1661.6 | 2 (default) |
| A&CIN | positive_unate | 1723.1 / 1761.0 / 2048.5 | 3 (default) | 1238.3 / 1283.8 / 1741.0 | 2 |

### CIN to COUT

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| A&!B | positive_unate | 1682.6 / 1725.5 / 2021.9 | 1 | 1307.2 / 1341.5 / 1893.1 | 1 |
| !A&B | positive_unate | 1684.3 / 1727.0 / 2022.4 | 1 (default) | 1316.3 / 1352.0 / 1911.4 | 1 (default) |

### CIN to SUM

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !A&!B | positive_unate | 1664.8 / 1707.6 / 1945.2 | 3 | 1480.9 / 1490.0 / 2012.3 | 1 (default) |
| A&!B | negative_unate | 2049.6 / 2084.0 / 2622.0 | 1 | 1321.5 / 1360.9 / 1638.6 | 2 |
| !A&B | negative_unate | 2065.4 / 2101.0 / 2651.8 | 1 (default) | 1364.3 / 1404.0 / 1678.1 | 2 (default) |
| A&B | positive_unate | 1717.8 / 1754.9 / 2042.3 | 3 (default) | 1222.5 / 1263.8 / 1700.8 | 2 |

## sky130_fd_sc_hd__maj3_1

Slews 10, 122.5 and 1500 ps, load 164.8 fF.

### A to X

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| B&!C | positive_unate | 1689.3 / 1728.1 / 2005.0 | 1 (default) | 1308.7 / 1352.0 / 1827.3 | 1 (default) |
| !B&C | positive_unate | 1687.5 / 1726.4 / 2007.2 | 1 | 1299.8 / 1342.6 / 1811.1 | 1 |

### B to X

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| A&!C | positive_unate | 1689.6 / 1731.4 / 2007.6 | 1 | 1299.2 / 1319.7 / 1845.5 | 1 |
| !A&C | positive_unate | 1691.2 / 1732.4 / 2007.6 | 1 (default) | 1309.9 / 1333.0 / 1867.5 | 1 (default) |

### C to X

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| A&!B | positive_unate | 1689.2 / 1731.4 / 2025.9 | 1 (default) | 1286.5 / 1322.6 / 1773.3 | 1 |
| !A&B | positive_unate | 1690.3 / 1728.6 / 1988.5 | 1 | 1325.4 / 1354.6 / 1907.0 | 1 (default) |

## sky130_fd_sc_hd__xnor2_2

Slews 10, 122.5 and 1500 ps, load 126.4 fF.

### A to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !B | negative_unate | 1346.4 / 1392.6 / 1879.6 | 1 (default) | 646.7 / 684.8 / 1118.4 | 1 (default) |
| B | positive_unate | 675.5 / 712.5 / 877.9 | 2 (default) | 688.5 / 738.8 / 1059.0 | 1 (default) |

### B to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !A | negative_unate | 1331.4 / 1375.0 / 1938.7 | 1 (default) | 633.2 / 672.6 / 1103.2 | 1 (default) |
| A | positive_unate | 670.2 / 709.6 / 872.1 | 2 (default) | 678.7 / 727.8 / 1011.3 | 1 (default) |

## sky130_fd_sc_hd__a2bb2oi_1

Slews 10, 122.5 and 1500 ps, load 72.34 fF.

### A1_N to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !A2_N&!B1&!B2 | positive_unate | 1125.7 / 1168.7 / 1327.9 | 3 | 531.0 / 573.2 / 885.2 | 1 |
| !A2_N&B1&!B2 | positive_unate | 1523.9 / 1566.5 / 1720.4 | 1 | 531.3 / 573.6 / 885.6 | 1 |
| !A2_N&!B1&B2 | positive_unate | 1549.1 / 1591.8 / 1745.7 | 1 (default) | 531.9 / 574.2 / 886.2 | 1 (default) |

### A2_N to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !A1_N&!B1&!B2 | positive_unate | 1117.0 / 1156.5 / 1275.8 | 3 | 515.1 / 554.3 / 883.5 | 1 |
| !A1_N&B1&!B2 | positive_unate | 1515.6 / 1554.4 / 1667.4 | 1 | 515.4 / 554.7 / 883.9 | 1 |
| !A1_N&!B1&B2 | positive_unate | 1540.9 / 1579.7 / 1692.7 | 1 (default) | 516.0 / 555.3 / 884.6 | 1 (default) |

### B1 to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| A1_N&!A2_N&B2 | negative_unate | 1530.1 / 1576.8 / 2064.4 | 1 (default) | 731.7 / 769.4 / 1207.2 | 1 |
| !A1_N&A2_N&B2 | negative_unate | 1530.1 / 1576.8 / 2064.4 | 1 | 731.7 / 769.4 / 1207.2 | 1 |
| A1_N&A2_N&B2 | negative_unate | 1529.0 / 1576.1 / 2064.0 | 1 | 731.7 / 769.5 / 1207.3 | 1 (default) |

### B2 to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| A1_N&!A2_N&B1 | negative_unate | 1510.4 / 1557.5 / 2041.5 | 1 (default) | 726.5 / 767.5 / 1297.5 | 1 |
| !A1_N&A2_N&B1 | negative_unate | 1510.4 / 1557.5 / 2041.5 | 1 | 726.5 / 767.5 / 1297.5 | 1 |
| A1_N&A2_N&B1 | negative_unate | 1509.3 / 1556.8 / 2041.1 | 1 | 726.6 / 767.5 / 1297.5 | 1 (default) |

## sky130_fd_sc_hd__mux2i_1

Slews 10, 122.5 and 1500 ps, load 72.34 fF.

### A0 to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !A1&!S | negative_unate | 1498.7 / 1542.8 / 2102.5 | 1 | 729.2 / 771.6 / 1300.4 | 1 (default) |
| A1&!S | negative_unate | 1520.2 / 1564.3 / 2124.0 | 1 (default) | 713.5 / 755.9 / 1284.8 | 1 |

### A1 to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| !A0&S | negative_unate | 1498.5 / 1542.7 / 2102.4 | 1 | 729.4 / 771.7 / 1300.4 | 1 (default) |
| A0&S | negative_unate | 1520.1 / 1564.3 / 2124.0 | 1 (default) | 713.8 / 756.1 / 1284.9 | 1 |

### S to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| A0&!A1 | positive_unate | 1553.3 / 1595.5 / 1708.5 | 2 (default) | 780.2 / 830.3 / 1102.3 | 1 (default) |
| !A0&A1 | negative_unate | 1528.0 / 1574.8 / 2063.1 | 1 (default) | 731.6 / 769.4 / 1207.7 | 1 (default) |

## sky130_fd_sc_hd__inv_1

Slews 10, 122.5 and 1500 ps, load 187.7 fF.

### A to Y

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| (none) | negative_unate | 1773.1 / 1825.2 / 2469.0 | 1 (default) | 982.7 / 1028.5 / 1606.0 | 1 (default) |

## sky130_fd_sc_hd__buf_1

Slews 10, 122.5 and 1500 ps, load 130.9 fF.

### A to X

| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |
|---|---|---|---|---|---|
| (none) | positive_unate | 1616.5 / 1656.5 / 1792.3 | 1 (default) | 958.8 / 1007.8 / 1280.7 | 1 (default) |
