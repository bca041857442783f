# Sign-off pi against its ladder at ss_150C_1v60 (extrapolated beyond the models)

Made by `python -m sortarc.checks.pi_ladder -j 4 --build build --corner ss_150C_1v60 fa_1 maj3_1 xnor2_2 a2bb2oi_1 mux2i_1 ebufn_8 inv_1 buf_1`. Each output drives a met1 line of 20 segments whose capacitance equals its written max_capacitance, and the pi that matches the line's first three admittance moments. For every arc, timing sense and output edge, the state with the largest lumped delay at that capacitance was simulated on the ladder, on its pi and on the capacitance lumped, at the first, middle and last slew of the grid. The pi's delay and 20 to 80% transition at the driving point must lie within 5% or 2 ps of the ladder's, whichever is larger. The lumped and far-end figures are given as measured and are not judged. Three-state disable arcs are not run, because their delay is measured with the output held at half the supply and the load has no effect.

The met1 values are 0.8929 ohm/um at 30 C and 0.172375 fF/um, and resistance is scaled by 1.385935 at 150 C.

The loads were written to `build/sta/ss_150C_1v60/signoff_loads_ss_150C_1v60.spef` and read back for the decks. OpenSTA read them with the written library and no warning, and every output driver was annotated.

The sign-off loads are listed below.

| Cell | Output | max_capacitance (pF) | Length (um) | Ladder R (ohm) | C1 (pF) | R (ohm) | C2 (pF) |
|---|---|---|---|---|---|---|---|
| fa_1 | COUT | 0.11098 | 643.8 | 796.7 | 0.01861 | 383.2 | 0.09237 |
| fa_1 | SUM | 0.11086 | 643.1 | 795.9 | 0.01859 | 382.7 | 0.09227 |
| maj3_1 | X | 0.11103 | 644.1 | 797.1 | 0.01862 | 383.3 | 0.09241 |
| xnor2_2 | Y | 0.10290 | 597.0 | 738.8 | 0.01726 | 355.3 | 0.08565 |
| a2bb2oi_1 | Y | 0.05179 | 300.5 | 371.8 | 0.00869 | 178.8 | 0.04311 |
| mux2i_1 | Y | 0.05060 | 293.5 | 363.2 | 0.00849 | 174.7 | 0.04211 |
| ebufn_8 | Z | 0.40424 | 2345.1 | 2902.1 | 0.06779 | 1395.6 | 0.33645 |
| inv_1 | Y | 0.10976 | 636.8 | 788.0 | 0.01841 | 378.9 | 0.09135 |
| buf_1 | X | 0.08703 | 504.9 | 624.8 | 0.01460 | 300.5 | 0.07244 |

Each point is listed below, with the pi's error against the ladder.

| Cell | Arc | State | Slowest for | Slew (ps) | Edges | Ladder delay (ps) | Pi delay | Ladder transition (ps) | Pi transition | Lumped delay (ps) | Far-end delay (ps) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 10 | fall to fall | 1031.8 | -0.00% | 810.5 | +0.00% | 1057.5 | 1076.2 | pass |
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 10 | rise to rise | 1171.3 | +0.00% | 1515.7 | -0.00% | 1195.5 | 1215.7 | pass |
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 223.607 | fall to fall | 1115.7 | -0.00% | 810.6 | +0.00% | 1141.4 | 1160.1 | pass |
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 223.607 | rise to rise | 1243.3 | -0.00% | 1515.4 | -0.00% | 1267.5 | 1287.7 | pass |
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 5000 | fall to fall | 2377.9 | -0.00% | 840.2 | +0.00% | 2403.3 | 2422.3 | pass |
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 5000 | rise to rise | 1752.1 | -0.00% | 1520.4 | -0.00% | 1776.1 | 1796.5 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 10 | fall to fall | 1040.3 | -0.00% | 811.7 | +0.00% | 1065.9 | 1084.7 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 10 | rise to rise | 1170.9 | +0.00% | 1515.2 | -0.00% | 1195.1 | 1215.3 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 223.607 | fall to fall | 1120.4 | -0.00% | 811.1 | +0.00% | 1146.1 | 1164.8 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 223.607 | rise to rise | 1244.6 | -0.00% | 1515.2 | -0.00% | 1268.9 | 1289.0 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 5000 | fall to fall | 2392.6 | -0.00% | 839.1 | +0.00% | 2417.9 | 2436.9 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 5000 | rise to rise | 1754.1 | -0.00% | 1520.4 | -0.00% | 1778.1 | 1798.5 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 10 | fall to fall | 1018.2 | +0.00% | 817.3 | +0.00% | 1043.9 | 1062.6 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 10 | rise to rise | 1173.0 | +0.00% | 1515.6 | -0.00% | 1197.2 | 1217.4 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 223.607 | fall to fall | 1093.8 | -0.00% | 817.2 | +0.00% | 1119.5 | 1138.2 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 223.607 | rise to rise | 1253.6 | -0.00% | 1515.3 | -0.00% | 1277.8 | 1298.0 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 5000 | fall to fall | 2290.4 | -0.00% | 865.1 | +0.00% | 2315.7 | 2334.6 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 5000 | rise to rise | 1752.3 | -0.00% | 1521.6 | -0.00% | 1776.2 | 1796.7 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 10 | fall to fall | 1057.2 | +0.00% | 811.7 | +0.00% | 1082.9 | 1101.6 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 10 | rise to rise | 1172.0 | +0.00% | 1515.4 | -0.00% | 1196.3 | 1216.4 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 223.607 | fall to fall | 1122.0 | -0.00% | 811.0 | +0.00% | 1147.6 | 1166.4 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 223.607 | rise to rise | 1244.6 | +0.00% | 1515.4 | -0.00% | 1268.9 | 1289.0 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 5000 | fall to fall | 2565.3 | -0.00% | 837.3 | +0.00% | 2590.5 | 2609.6 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 5000 | rise to rise | 1706.1 | -0.00% | 1524.3 | -0.00% | 1730.1 | 1750.5 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 10 | fall to fall | 1016.6 | +0.00% | 810.5 | +0.00% | 1042.3 | 1061.0 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 10 | rise to rise | 1166.0 | +0.00% | 1515.4 | -0.00% | 1190.3 | 1210.4 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 223.607 | fall to fall | 1092.3 | -0.00% | 810.5 | +0.00% | 1118.0 | 1136.7 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 223.607 | rise to rise | 1246.9 | -0.00% | 1515.3 | -0.00% | 1271.2 | 1291.3 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 5000 | fall to fall | 2515.3 | -0.00% | 837.3 | +0.00% | 2540.5 | 2559.6 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 5000 | rise to rise | 1734.7 | -0.00% | 1520.9 | +0.00% | 1758.6 | 1779.1 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 10 | fall to fall | 978.8 | -0.00% | 805.1 | +0.00% | 1004.4 | 1023.2 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 10 | rise to rise | 1204.5 | -0.00% | 1514.1 | +0.00% | 1228.7 | 1248.8 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 223.607 | fall to fall | 1065.4 | -0.00% | 805.0 | +0.00% | 1091.0 | 1109.8 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 223.607 | rise to rise | 1268.3 | -0.00% | 1514.1 | +0.00% | 1292.4 | 1312.6 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 5000 | fall to fall | 2280.2 | -0.00% | 826.1 | +0.00% | 2305.3 | 2324.5 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 5000 | rise to rise | 1716.0 | -0.00% | 1518.7 | +0.00% | 1739.9 | 1760.3 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 10 | fall to fall | 1188.5 | +0.00% | 821.1 | +0.00% | 1213.8 | 1232.7 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 10 | rise to rise | 1151.9 | +0.00% | 1512.7 | +0.00% | 1176.0 | 1196.2 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 223.607 | fall to fall | 1261.7 | -0.00% | 821.1 | +0.00% | 1287.1 | 1306.0 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 223.607 | rise to rise | 1228.4 | +0.00% | 1512.7 | +0.00% | 1252.5 | 1272.6 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 5000 | fall to fall | 2346.6 | -0.00% | 851.0 | +0.00% | 2371.7 | 2390.8 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 5000 | rise to rise | 1693.0 | -0.00% | 1516.8 | +0.00% | 1716.9 | 1737.3 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 10 | fall to rise | 1570.8 | -0.00% | 1511.2 | +0.00% | 1595.0 | 1615.1 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 10 | rise to fall | 1034.5 | -0.00% | 802.9 | +0.00% | 1060.1 | 1078.8 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 223.607 | fall to rise | 1652.4 | -0.00% | 1511.3 | +0.00% | 1676.5 | 1696.7 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 223.607 | rise to fall | 1106.7 | -0.00% | 802.9 | +0.00% | 1132.2 | 1151.0 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 5000 | fall to rise | 2878.6 | -0.00% | 1511.5 | +0.00% | 2902.7 | 2922.9 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 5000 | rise to fall | 1620.2 | -0.00% | 802.9 | +0.00% | 1645.7 | 1664.5 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 10 | fall to fall | 938.5 | +0.00% | 803.0 | +0.00% | 964.1 | 982.8 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 10 | rise to rise | 1203.1 | -0.00% | 1515.3 | +0.00% | 1227.3 | 1247.4 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 223.607 | fall to fall | 1021.3 | -0.00% | 802.9 | +0.00% | 1046.9 | 1065.7 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 223.607 | rise to rise | 1273.6 | -0.00% | 1515.4 | +0.00% | 1297.7 | 1317.9 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 5000 | fall to fall | 2176.5 | -0.00% | 826.7 | +0.00% | 2201.6 | 2220.7 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 5000 | rise to rise | 1765.7 | -0.00% | 1521.1 | +0.00% | 1789.5 | 1809.9 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 10 | fall to fall | 1191.1 | +0.00% | 823.2 | +0.00% | 1216.5 | 1235.4 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 10 | rise to rise | 1140.0 | +0.00% | 1511.7 | +0.00% | 1164.1 | 1184.3 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 223.607 | fall to fall | 1259.8 | -0.00% | 823.2 | +0.00% | 1285.1 | 1304.1 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 223.607 | rise to rise | 1218.0 | +0.00% | 1511.7 | +0.00% | 1242.2 | 1262.3 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 5000 | fall to fall | 2525.8 | -0.00% | 853.9 | +0.00% | 2550.7 | 2570.0 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 5000 | rise to rise | 1636.0 | -0.00% | 1516.0 | +0.00% | 1659.9 | 1680.3 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 10 | fall to rise | 1584.3 | -0.00% | 1511.3 | +0.00% | 1608.5 | 1628.6 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 10 | rise to fall | 1067.9 | -0.00% | 804.5 | +0.00% | 1093.4 | 1112.2 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 223.607 | fall to rise | 1649.8 | -0.00% | 1511.3 | +0.00% | 1674.0 | 1694.1 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 223.607 | rise to fall | 1137.6 | -0.00% | 805.0 | +0.00% | 1163.1 | 1181.9 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 5000 | fall to rise | 3056.2 | -0.00% | 1511.1 | +0.00% | 3080.3 | 3100.5 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 5000 | rise to fall | 1582.8 | -0.00% | 804.0 | +0.00% | 1608.3 | 1627.1 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 10 | fall to rise | 1543.5 | -0.00% | 1512.6 | +0.00% | 1567.6 | 1587.8 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 10 | rise to fall | 1021.7 | -0.00% | 806.9 | +0.00% | 1047.3 | 1066.0 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 223.607 | fall to rise | 1620.1 | -0.00% | 1512.8 | +0.00% | 1644.2 | 1664.4 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 223.607 | rise to fall | 1100.8 | -0.00% | 806.9 | +0.00% | 1126.3 | 1145.0 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 5000 | fall to rise | 2755.9 | -0.00% | 1512.9 | +0.00% | 2780.0 | 2800.3 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 5000 | rise to fall | 1617.8 | -0.00% | 807.4 | +0.00% | 1643.4 | 1662.1 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 10 | fall to fall | 922.7 | +0.00% | 806.7 | +0.00% | 948.4 | 967.0 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 10 | rise to rise | 1197.9 | +0.00% | 1514.7 | +0.00% | 1222.1 | 1242.2 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 223.607 | fall to fall | 1000.2 | -0.00% | 806.7 | +0.00% | 1025.8 | 1044.5 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 223.607 | rise to rise | 1270.4 | -0.00% | 1514.2 | +0.00% | 1294.6 | 1314.7 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 5000 | fall to fall | 2076.0 | -0.00% | 850.7 | +0.00% | 2101.1 | 2120.2 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 5000 | rise to rise | 1729.5 | -0.00% | 1521.0 | +0.00% | 1753.2 | 1773.8 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 10 | fall to fall | 1179.2 | +0.00% | 822.2 | +0.00% | 1204.6 | 1223.5 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 10 | rise to rise | 1145.5 | +0.00% | 1511.3 | +0.00% | 1169.6 | 1189.8 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 223.607 | fall to fall | 1218.8 | -0.00% | 821.2 | +0.00% | 1244.2 | 1263.1 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 223.607 | rise to rise | 1218.8 | +0.00% | 1511.2 | +0.00% | 1243.0 | 1263.1 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 5000 | fall to fall | 2609.0 | -0.00% | 844.0 | +0.00% | 2633.7 | 2653.2 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 5000 | rise to rise | 1580.0 | -0.00% | 1519.4 | +0.00% | 1603.9 | 1624.3 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 10 | fall to rise | 1545.9 | -0.00% | 1511.7 | +0.00% | 1570.0 | 1590.2 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 10 | rise to fall | 1064.0 | -0.00% | 805.1 | +0.00% | 1089.6 | 1108.3 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 223.607 | fall to rise | 1621.4 | -0.00% | 1511.8 | +0.00% | 1645.5 | 1665.7 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 223.607 | rise to fall | 1136.9 | -0.00% | 805.1 | +0.00% | 1162.4 | 1181.2 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 5000 | fall to rise | 2992.2 | -0.00% | 1511.8 | +0.00% | 3016.2 | 3036.5 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 5000 | rise to fall | 1591.4 | -0.00% | 808.6 | +0.00% | 1616.9 | 1635.7 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 10 | fall to fall | 1004.3 | -0.00% | 807.1 | +0.00% | 1030.0 | 1048.8 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 10 | rise to rise | 1162.7 | +0.00% | 1514.4 | +0.00% | 1187.0 | 1207.2 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 223.607 | fall to fall | 1085.3 | -0.00% | 806.5 | +0.00% | 1110.9 | 1129.8 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 223.607 | rise to rise | 1234.2 | +0.00% | 1514.1 | +0.00% | 1258.5 | 1278.7 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 5000 | fall to fall | 2330.7 | -0.00% | 827.8 | +0.00% | 2355.9 | 2375.1 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 5000 | rise to rise | 1718.5 | -0.00% | 1518.1 | +0.00% | 1742.5 | 1762.9 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 10 | fall to fall | 995.3 | -0.00% | 812.0 | +0.00% | 1021.0 | 1039.8 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 10 | rise to rise | 1160.8 | +0.00% | 1514.9 | +0.00% | 1185.0 | 1205.2 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 223.607 | fall to fall | 1075.8 | -0.00% | 811.3 | +0.00% | 1101.5 | 1120.2 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 223.607 | rise to rise | 1232.9 | +0.00% | 1514.6 | +0.00% | 1257.2 | 1277.4 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 5000 | fall to fall | 2297.3 | -0.00% | 845.6 | +0.00% | 2322.6 | 2341.6 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 5000 | rise to rise | 1721.9 | -0.00% | 1518.4 | +0.00% | 1745.8 | 1766.3 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 10 | fall to fall | 1005.3 | +0.00% | 811.8 | +0.00% | 1031.0 | 1049.7 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 10 | rise to rise | 1164.8 | +0.00% | 1514.0 | +0.00% | 1189.1 | 1209.2 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 223.607 | fall to fall | 1064.4 | -0.00% | 810.9 | +0.00% | 1090.1 | 1108.8 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 223.607 | rise to rise | 1243.0 | -0.00% | 1513.7 | +0.00% | 1267.3 | 1287.5 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 5000 | fall to fall | 2387.5 | -0.00% | 847.6 | +0.00% | 2412.5 | 2431.8 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 5000 | rise to rise | 1670.9 | -0.00% | 1522.9 | +0.00% | 1694.9 | 1715.4 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | rise, fall | 10 | fall to fall | 1021.0 | +0.00% | 807.2 | +0.00% | 1046.7 | 1065.5 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | rise, fall | 10 | rise to rise | 1163.8 | +0.00% | 1514.0 | +0.00% | 1188.1 | 1208.3 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | rise, fall | 223.607 | fall to fall | 1087.2 | -0.00% | 806.5 | +0.00% | 1112.8 | 1131.6 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | rise, fall | 223.607 | rise to rise | 1233.7 | +0.00% | 1513.6 | +0.00% | 1258.0 | 1278.1 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | rise, fall | 5000 | fall to fall | 2490.7 | -0.00% | 825.8 | +0.00% | 2515.8 | 2535.1 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | rise, fall | 5000 | rise to rise | 1668.3 | -0.00% | 1521.7 | +0.00% | 1692.3 | 1712.7 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 10 | fall to fall | 981.3 | +0.00% | 818.5 | +0.00% | 1007.1 | 1025.8 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 10 | rise to rise | 1162.5 | +0.00% | 1514.9 | +0.00% | 1186.7 | 1206.9 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 223.607 | fall to fall | 1053.4 | -0.00% | 817.8 | +0.00% | 1079.2 | 1097.9 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 223.607 | rise to rise | 1243.3 | +0.00% | 1514.6 | +0.00% | 1267.5 | 1287.7 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 5000 | fall to fall | 2203.6 | -0.00% | 871.7 | +0.00% | 2228.9 | 2247.9 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 5000 | rise to rise | 1713.7 | -0.00% | 1519.8 | +0.00% | 1737.5 | 1758.1 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 10 | fall to rise | 1090.5 | +0.00% | 1481.4 | +0.00% | 1112.3 | 1128.6 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 10 | rise to fall | 513.6 | +0.00% | 698.5 | +0.00% | 535.7 | 551.7 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 223.607 | fall to rise | 1172.8 | +0.00% | 1481.4 | +0.00% | 1194.8 | 1210.9 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 223.607 | rise to fall | 583.6 | -0.00% | 698.4 | -0.00% | 606.0 | 621.8 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 5000 | fall to rise | 2711.8 | -0.00% | 1961.9 | +0.00% | 2733.8 | 2749.8 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 5000 | rise to fall | 1661.0 | -0.00% | 1276.7 | -0.00% | 1683.8 | 1698.7 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 10 | fall to fall | 554.8 | +0.00% | 687.4 | +0.00% | 577.6 | 593.0 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 10 | rise to rise | 545.6 | +0.00% | 716.6 | +0.00% | 566.2 | 583.9 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 223.607 | fall to fall | 647.4 | -0.00% | 687.4 | +0.00% | 670.2 | 685.6 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 223.607 | rise to rise | 608.6 | +0.00% | 717.4 | +0.00% | 629.4 | 646.9 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 5000 | fall to fall | 1326.5 | -0.00% | 695.4 | +0.00% | 1348.6 | 1364.7 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 5000 | rise to rise | 858.3 | -0.00% | 730.9 | +0.00% | 878.9 | 896.6 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 10 | fall to rise | 1075.4 | +0.00% | 1481.4 | +0.00% | 1097.3 | 1113.5 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 10 | rise to fall | 499.6 | +0.01% | 687.4 | +0.00% | 522.3 | 537.8 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 223.607 | fall to rise | 1159.4 | -0.00% | 1481.4 | +0.00% | 1181.4 | 1197.5 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 223.607 | rise to fall | 570.7 | -0.00% | 687.5 | -0.00% | 593.6 | 608.9 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 5000 | fall to rise | 2983.5 | -0.00% | 2143.7 | +0.00% | 3004.4 | 3021.4 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 5000 | rise to fall | 1630.5 | -0.00% | 1271.4 | -0.00% | 1653.8 | 1668.3 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 10 | fall to fall | 546.4 | +0.00% | 698.5 | +0.00% | 567.9 | 584.5 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 10 | rise to rise | 540.3 | +0.00% | 717.4 | +0.00% | 560.9 | 578.6 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 223.607 | fall to fall | 633.7 | -0.00% | 698.5 | +0.00% | 655.7 | 671.9 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 223.607 | rise to rise | 607.4 | -0.00% | 717.5 | +0.00% | 628.1 | 645.7 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 5000 | fall to fall | 1241.7 | -0.00% | 701.6 | +0.00% | 1263.7 | 1279.9 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 5000 | rise to rise | 841.0 | -0.00% | 731.3 | +0.00% | 861.4 | 879.3 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 10 | fall to fall | 420.3 | -0.00% | 381.3 | +0.00% | 425.8 | 430.0 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 10 | rise to rise | 1133.1 | +0.00% | 1478.0 | +0.00% | 1138.8 | 1142.7 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 223.607 | fall to fall | 497.9 | -0.00% | 381.3 | +0.00% | 503.4 | 507.6 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 223.607 | rise to rise | 1202.2 | +0.00% | 1478.0 | +0.00% | 1207.9 | 1211.8 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 5000 | fall to fall | 1221.1 | -0.00% | 421.6 | +0.00% | 1226.4 | 1230.8 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 5000 | rise to rise | 1388.7 | -0.00% | 1483.6 | +0.00% | 1394.2 | 1398.4 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 10 | fall to fall | 404.4 | -0.00% | 381.3 | +0.00% | 409.9 | 414.0 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 10 | rise to rise | 1125.0 | +0.00% | 1477.8 | -0.00% | 1130.7 | 1134.6 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 223.607 | fall to fall | 484.2 | -0.00% | 381.3 | +0.00% | 489.6 | 493.8 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 223.607 | rise to rise | 1184.9 | -0.00% | 1477.8 | +0.00% | 1190.7 | 1194.6 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 5000 | fall to fall | 1221.0 | -0.00% | 409.6 | +0.00% | 1226.2 | 1230.7 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 5000 | rise to rise | 1288.2 | -0.00% | 1485.0 | +0.00% | 1293.7 | 1297.9 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 10 | fall to rise | 1114.4 | +0.00% | 1477.8 | -0.00% | 1119.9 | 1124.0 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 10 | rise to fall | 531.6 | +0.00% | 693.6 | +0.00% | 537.2 | 541.2 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 223.607 | fall to rise | 1197.6 | +0.00% | 1477.8 | +0.00% | 1203.2 | 1207.3 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 223.607 | rise to fall | 601.7 | -0.00% | 693.6 | +0.00% | 607.3 | 611.3 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 5000 | fall to rise | 2736.1 | -0.00% | 1958.7 | +0.00% | 2741.7 | 2745.8 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 5000 | rise to fall | 1683.8 | -0.00% | 1276.8 | -0.00% | 1689.6 | 1693.4 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 10 | fall to rise | 1094.5 | +0.00% | 1458.4 | -0.00% | 1100.3 | 1104.1 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 10 | rise to fall | 526.4 | +0.00% | 693.6 | +0.00% | 532.0 | 536.0 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 223.607 | fall to rise | 1177.4 | -0.00% | 1458.4 | +0.00% | 1183.1 | 1187.0 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 223.607 | rise to fall | 605.9 | -0.00% | 693.6 | +0.00% | 611.5 | 615.6 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 5000 | fall to rise | 2703.6 | -0.00% | 1947.6 | +0.00% | 2709.3 | 2713.3 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 5000 | rise to fall | 1859.8 | -0.00% | 1520.1 | -0.00% | 1865.1 | 1869.4 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 10 | fall to rise | 1080.6 | +0.00% | 1450.4 | +0.00% | 1086.1 | 1089.8 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 10 | rise to fall | 502.2 | +0.00% | 680.8 | +0.00% | 507.6 | 511.4 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 223.607 | fall to rise | 1164.4 | -0.00% | 1450.4 | +0.00% | 1169.7 | 1173.6 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 223.607 | rise to fall | 583.1 | -0.00% | 680.8 | +0.00% | 588.4 | 592.3 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 5000 | fall to rise | 2976.0 | -0.00% | 2123.1 | -0.00% | 2981.1 | 2985.2 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 5000 | rise to fall | 1805.8 | -0.00% | 1522.2 | -0.00% | 1810.7 | 1815.0 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 10 | fall to rise | 1058.8 | +0.00% | 1469.4 | -0.00% | 1064.2 | 1068.0 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 10 | rise to fall | 518.0 | +0.00% | 679.8 | +0.00% | 523.4 | 527.2 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 223.607 | fall to rise | 1142.4 | -0.00% | 1469.4 | +0.00% | 1147.8 | 1151.6 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 223.607 | rise to fall | 598.8 | -0.00% | 679.8 | +0.00% | 604.2 | 608.0 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 5000 | fall to rise | 2946.4 | -0.00% | 2156.5 | -0.00% | 2951.3 | 2955.6 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 5000 | rise to fall | 1837.9 | -0.00% | 1506.1 | -0.00% | 1843.0 | 1847.1 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 10 | fall to rise | 1080.6 | +0.00% | 1450.6 | +0.00% | 1086.0 | 1089.8 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 10 | rise to fall | 502.6 | +0.00% | 680.7 | +0.00% | 507.9 | 511.8 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 223.607 | fall to rise | 1164.4 | -0.00% | 1450.6 | +0.00% | 1169.8 | 1173.6 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 223.607 | rise to fall | 583.2 | -0.00% | 680.6 | +0.00% | 588.5 | 592.4 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 5000 | fall to rise | 2976.1 | -0.00% | 2123.1 | -0.00% | 2981.1 | 2985.2 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 5000 | rise to fall | 1805.8 | -0.00% | 1522.2 | -0.00% | 1810.7 | 1815.0 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 10 | fall to rise | 1058.5 | +0.00% | 1469.5 | -0.00% | 1063.9 | 1067.7 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 10 | rise to fall | 518.2 | +0.00% | 679.6 | +0.00% | 523.6 | 527.4 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 223.607 | fall to rise | 1142.3 | -0.00% | 1469.5 | +0.00% | 1147.7 | 1151.5 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 223.607 | rise to fall | 598.8 | -0.00% | 679.6 | +0.00% | 604.2 | 608.0 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 5000 | fall to rise | 2946.3 | -0.00% | 2156.5 | -0.00% | 2951.3 | 2955.5 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 5000 | rise to fall | 1837.9 | -0.00% | 1506.1 | -0.00% | 1843.0 | 1847.1 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 10 | fall to fall | 569.2 | +0.00% | 679.5 | +0.00% | 574.5 | 578.4 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 10 | rise to rise | 1114.3 | +0.00% | 1449.1 | +0.00% | 1119.6 | 1123.4 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 223.607 | fall to fall | 656.1 | -0.00% | 679.8 | +0.00% | 661.4 | 665.3 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 223.607 | rise to rise | 1177.6 | +0.00% | 1450.3 | +0.00% | 1182.9 | 1186.8 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 5000 | fall to fall | 1253.6 | -0.00% | 685.3 | +0.00% | 1258.9 | 1262.8 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 5000 | rise to rise | 1289.5 | -0.00% | 1454.1 | +0.00% | 1294.7 | 1298.7 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 10 | fall to rise | 1089.0 | +0.00% | 1449.1 | -0.00% | 1094.2 | 1098.2 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 10 | rise to fall | 520.6 | +0.00% | 679.3 | +0.00% | 525.9 | 529.8 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 223.607 | fall to rise | 1172.3 | -0.00% | 1449.6 | +0.00% | 1177.6 | 1181.5 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 223.607 | rise to fall | 590.7 | -0.00% | 679.4 | +0.00% | 596.1 | 599.9 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 5000 | fall to rise | 2706.7 | -0.00% | 1937.5 | +0.00% | 2712.0 | 2715.9 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 5000 | rise to fall | 1664.2 | -0.00% | 1264.4 | -0.00% | 1669.7 | 1673.4 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 10 | fall to fall | 328.3 | -2.34% | 610.3 | -1.26% | 637.4 | 930.4 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 10 | rise to rise | 795.0 | +0.07% | 1576.9 | +0.16% | 1153.9 | 1412.6 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 223.607 | fall to fall | 424.6 | -1.80% | 610.3 | -1.25% | 734.0 | 1026.9 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 223.607 | rise to rise | 876.5 | -0.02% | 1576.9 | +0.14% | 1235.9 | 1494.2 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 5000 | fall to fall | 1438.4 | -0.16% | 647.3 | -0.54% | 1709.9 | 2007.9 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 5000 | rise to rise | 1282.3 | -0.11% | 1560.2 | -0.06% | 1631.1 | 1898.1 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=0 | fall | 10 | fall to fall | 318.0 | -2.09% | 610.9 | -1.32% | 624.7 | 916.7 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=0 | fall | 223.607 | fall to fall | 414.3 | -1.57% | 610.9 | -1.31% | 721.1 | 1013.1 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=0 | fall | 5000 | fall to fall | 1346.4 | -0.18% | 646.1 | -0.68% | 1638.3 | 1918.4 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=1 | rise | 10 | fall to rise | 736.6 | -0.10% | 1575.3 | +0.08% | 1091.7 | 1354.3 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=1 | rise | 223.607 | fall to rise | 816.0 | -0.08% | 1571.6 | -0.01% | 1171.6 | 1433.6 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=1 | rise | 5000 | fall to rise | 2341.8 | -0.02% | 2089.2 | -0.02% | 2683.7 | 2908.6 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 10 | fall to rise | 1021.8 | +0.00% | 1492.7 | +0.00% | 1045.4 | 1065.2 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 10 | rise to fall | 555.1 | +0.00% | 781.2 | +0.00% | 580.5 | 598.6 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 223.607 | fall to rise | 1120.7 | -0.00% | 1492.7 | +0.00% | 1144.4 | 1164.1 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 223.607 | rise to fall | 643.3 | -0.00% | 781.2 | -0.00% | 668.8 | 686.7 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 5000 | fall to rise | 3233.7 | -0.00% | 2142.3 | -0.00% | 3258.1 | 3276.8 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 5000 | rise to fall | 2149.1 | -0.00% | 1642.4 | -0.00% | 2173.8 | 2192.1 | pass |
| buf_1 | A to X combinational |  | rise, fall | 10 | fall to fall | 644.4 | +0.00% | 810.6 | +0.00% | 660.3 | 671.7 | pass |
| buf_1 | A to X combinational |  | rise, fall | 10 | rise to rise | 1076.7 | +0.00% | 1510.2 | +0.00% | 1091.5 | 1103.9 | pass |
| buf_1 | A to X combinational |  | rise, fall | 223.607 | fall to fall | 731.3 | -0.00% | 810.6 | +0.00% | 747.2 | 758.5 | pass |
| buf_1 | A to X combinational |  | rise, fall | 223.607 | rise to rise | 1139.7 | +0.00% | 1510.1 | +0.00% | 1154.6 | 1167.0 | pass |
| buf_1 | A to X combinational |  | rise, fall | 5000 | fall to fall | 1316.7 | -0.00% | 824.0 | +0.00% | 1332.3 | 1344.0 | pass |
| buf_1 | A to X combinational |  | rise, fall | 5000 | rise to rise | 1331.9 | -0.00% | 1519.1 | +0.00% | 1346.6 | 1359.2 | pass |
