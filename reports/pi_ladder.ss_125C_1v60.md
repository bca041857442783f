# Sign-off pi against its ladder at ss_125C_1v60

Made by `python -m sortarc.checks.pi_ladder -j 4 --build build --corner ss_125C_1v60 fa_1 maj3_1 xnor2_2 a2bb2oi_1 mux2i_1 ebufn_8 inv_1 buf_1`. Each output drives a met1 line of 20 segments whose capacitance equals its written max_capacitance, and the pi that matches the line's first three admittance moments. For every arc, timing sense and output edge, the state with the largest lumped delay at that capacitance was simulated on the ladder, on its pi and on the capacitance lumped, at the first, middle and last slew of the grid. The pi's delay and 20 to 80% transition at the driving point must lie within 5% or 2 ps of the ladder's, whichever is larger. The lumped and far-end figures are given as measured and are not judged. Three-state disable arcs are not run, because their delay is measured with the output held at half the supply and the load has no effect.

The met1 values are 0.8929 ohm/um at 30 C and 0.172375 fF/um, and resistance is scaled by 1.304797 at 125 C.

The loads were written to `build/sta/ss_125C_1v60/signoff_loads_ss_125C_1v60.spef` and read back for the decks. OpenSTA read them with the written library and no warning, and every output driver was annotated.

The sign-off loads are listed below.

| Cell | Output | max_capacitance (pF) | Length (um) | Ladder R (ohm) | C1 (pF) | R (ohm) | C2 (pF) |
|---|---|---|---|---|---|---|---|
| fa_1 | COUT | 0.10733 | 622.7 | 725.5 | 0.01800 | 348.9 | 0.08933 |
| fa_1 | SUM | 0.10722 | 622.0 | 724.7 | 0.01798 | 348.5 | 0.08924 |
| maj3_1 | X | 0.10738 | 623.0 | 725.8 | 0.01801 | 349.0 | 0.08937 |
| xnor2_2 | Y | 0.09981 | 579.0 | 674.6 | 0.01674 | 324.4 | 0.08307 |
| a2bb2oi_1 | Y | 0.05012 | 290.8 | 338.8 | 0.00841 | 162.9 | 0.04172 |
| mux2i_1 | Y | 0.04902 | 284.4 | 331.3 | 0.00822 | 159.3 | 0.04080 |
| ebufn_8 | Z | 0.39151 | 2271.3 | 2646.2 | 0.06566 | 1272.5 | 0.32585 |
| inv_1 | Y | 0.10659 | 618.4 | 720.4 | 0.01788 | 346.4 | 0.08871 |
| buf_1 | X | 0.08417 | 488.3 | 568.9 | 0.01412 | 273.6 | 0.07006 |

Each point is listed below, with the pi's error against the ladder.

| Cell | Arc | State | Slowest for | Slew (ps) | Edges | Ladder delay (ps) | Pi delay | Ladder transition (ps) | Pi transition | Lumped delay (ps) | Far-end delay (ps) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 10 | fall to fall | 1009.4 | +0.00% | 760.6 | +0.00% | 1032.0 | 1048.5 | pass |
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 10 | rise to rise | 1179.6 | +0.00% | 1512.9 | -0.00% | 1201.0 | 1218.6 | pass |
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 223.607 | fall to fall | 1097.6 | -0.00% | 760.6 | +0.00% | 1120.2 | 1136.7 | pass |
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 223.607 | rise to rise | 1254.1 | +0.00% | 1512.6 | -0.00% | 1275.6 | 1293.2 | pass |
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 5000 | fall to fall | 2482.4 | -0.00% | 790.1 | +0.00% | 2504.7 | 2521.4 | pass |
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 5000 | rise to rise | 1810.5 | -0.00% | 1517.1 | -0.00% | 1831.8 | 1849.6 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 10 | fall to fall | 1017.6 | +0.00% | 761.7 | +0.00% | 1040.2 | 1056.7 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 10 | rise to rise | 1179.4 | +0.00% | 1512.5 | -0.00% | 1200.8 | 1218.4 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 223.607 | fall to fall | 1102.5 | -0.00% | 761.2 | +0.00% | 1125.1 | 1141.6 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 223.607 | rise to rise | 1255.4 | +0.00% | 1512.5 | -0.00% | 1276.9 | 1294.5 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 5000 | fall to fall | 2495.9 | -0.00% | 789.2 | +0.00% | 2518.2 | 2534.9 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 5000 | rise to rise | 1813.5 | -0.00% | 1517.1 | -0.00% | 1834.8 | 1852.6 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 10 | fall to fall | 994.1 | +0.00% | 767.8 | +0.00% | 1016.8 | 1033.2 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 10 | rise to rise | 1181.0 | +0.00% | 1512.9 | -0.00% | 1202.5 | 1220.1 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 223.607 | fall to fall | 1073.9 | -0.00% | 767.8 | +0.00% | 1096.5 | 1112.9 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 223.607 | rise to rise | 1263.6 | +0.00% | 1512.6 | -0.00% | 1285.0 | 1302.7 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 5000 | fall to fall | 2390.3 | -0.00% | 815.4 | +0.00% | 2412.5 | 2429.2 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 5000 | rise to rise | 1795.7 | -0.00% | 1518.4 | -0.00% | 1816.9 | 1834.8 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 10 | fall to fall | 1035.5 | +0.00% | 761.7 | +0.00% | 1058.1 | 1074.6 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 10 | rise to rise | 1180.8 | +0.00% | 1512.7 | -0.00% | 1202.3 | 1219.9 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 223.607 | fall to fall | 1103.4 | -0.00% | 761.0 | +0.00% | 1125.9 | 1142.4 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 223.607 | rise to rise | 1255.9 | +0.00% | 1512.6 | -0.00% | 1277.4 | 1295.0 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 5000 | fall to fall | 2658.8 | -0.00% | 787.8 | +0.00% | 2681.0 | 2697.9 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 5000 | rise to rise | 1767.0 | -0.00% | 1521.0 | -0.00% | 1788.3 | 1806.1 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 10 | fall to fall | 994.4 | +0.00% | 760.6 | +0.00% | 1017.0 | 1033.4 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 10 | rise to rise | 1175.1 | +0.00% | 1512.7 | -0.00% | 1196.6 | 1214.2 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 223.607 | fall to fall | 1073.2 | -0.00% | 760.6 | +0.00% | 1095.8 | 1112.3 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 223.607 | rise to rise | 1258.0 | +0.00% | 1512.6 | -0.00% | 1279.4 | 1297.0 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 5000 | fall to fall | 2609.3 | -0.00% | 787.9 | +0.00% | 2631.5 | 2648.3 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 5000 | rise to rise | 1782.7 | -0.00% | 1517.6 | +0.00% | 1803.9 | 1821.7 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 10 | fall to fall | 955.4 | -0.00% | 754.5 | +0.00% | 977.9 | 994.4 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 10 | rise to rise | 1211.4 | +0.00% | 1511.4 | +0.00% | 1232.7 | 1250.3 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 223.607 | fall to fall | 1046.3 | -0.00% | 754.5 | +0.00% | 1068.7 | 1085.3 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 223.607 | rise to rise | 1277.6 | +0.00% | 1511.5 | +0.00% | 1299.0 | 1316.6 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 5000 | fall to fall | 2386.9 | -0.00% | 775.5 | +0.00% | 2409.0 | 2425.8 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 5000 | rise to rise | 1775.4 | -0.00% | 1515.2 | +0.00% | 1796.6 | 1814.4 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 10 | fall to fall | 1168.0 | +0.00% | 771.4 | +0.00% | 1190.3 | 1207.0 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 10 | rise to rise | 1160.5 | +0.00% | 1510.0 | +0.00% | 1181.9 | 1199.5 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 223.607 | fall to fall | 1245.9 | -0.00% | 771.4 | +0.00% | 1268.2 | 1284.9 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 223.607 | rise to rise | 1239.3 | +0.00% | 1510.0 | +0.00% | 1260.6 | 1278.2 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 5000 | fall to fall | 2455.9 | -0.00% | 800.6 | +0.00% | 2477.9 | 2494.8 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 5000 | rise to rise | 1753.0 | -0.00% | 1513.5 | +0.00% | 1774.2 | 1792.0 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 10 | fall to rise | 1591.4 | -0.00% | 1508.6 | +0.00% | 1612.7 | 1630.4 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 10 | rise to fall | 1006.2 | -0.00% | 752.4 | +0.00% | 1028.7 | 1045.3 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 223.607 | fall to rise | 1677.4 | -0.00% | 1508.6 | +0.00% | 1698.7 | 1716.3 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 223.607 | rise to fall | 1080.7 | -0.00% | 752.5 | +0.00% | 1103.2 | 1119.7 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 5000 | fall to rise | 3029.6 | -0.00% | 1508.8 | +0.00% | 3050.9 | 3068.6 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 5000 | rise to fall | 1643.6 | -0.00% | 752.5 | +0.00% | 1666.1 | 1682.6 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 10 | fall to fall | 914.3 | +0.00% | 752.4 | +0.00% | 936.8 | 953.4 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 10 | rise to rise | 1209.6 | +0.00% | 1512.6 | +0.00% | 1231.0 | 1248.6 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 223.607 | fall to fall | 1001.3 | -0.00% | 752.5 | +0.00% | 1023.8 | 1040.3 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 223.607 | rise to rise | 1282.5 | +0.00% | 1512.7 | +0.00% | 1303.9 | 1321.5 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 5000 | fall to fall | 2280.3 | -0.00% | 776.4 | +0.00% | 2302.4 | 2319.3 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 5000 | rise to rise | 1813.1 | -0.00% | 1517.6 | +0.00% | 1834.1 | 1852.0 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 10 | fall to fall | 1170.4 | +0.00% | 773.3 | +0.00% | 1192.7 | 1209.4 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 10 | rise to rise | 1149.2 | +0.00% | 1509.0 | +0.00% | 1170.6 | 1188.2 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 223.607 | fall to fall | 1243.4 | -0.00% | 773.4 | +0.00% | 1265.7 | 1282.3 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 223.607 | rise to rise | 1229.6 | +0.00% | 1509.1 | +0.00% | 1250.9 | 1268.5 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 5000 | fall to fall | 2622.0 | -0.00% | 803.9 | +0.00% | 2643.9 | 2660.9 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 5000 | rise to rise | 1697.6 | -0.00% | 1512.7 | +0.00% | 1718.8 | 1736.6 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 10 | fall to rise | 1605.8 | -0.00% | 1508.6 | +0.00% | 1627.1 | 1644.7 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 10 | rise to fall | 1040.7 | -0.00% | 754.0 | +0.00% | 1063.2 | 1079.7 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 223.607 | fall to rise | 1674.2 | -0.00% | 1508.7 | +0.00% | 1695.6 | 1713.2 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 223.607 | rise to fall | 1112.5 | -0.00% | 754.5 | +0.00% | 1135.0 | 1151.5 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 5000 | fall to rise | 3196.5 | -0.00% | 1508.4 | +0.00% | 3217.8 | 3235.5 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 5000 | rise to fall | 1608.3 | -0.00% | 753.6 | +0.00% | 1630.8 | 1647.3 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 10 | fall to rise | 1560.8 | -0.00% | 1510.0 | +0.00% | 1582.1 | 1599.8 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 10 | rise to fall | 991.0 | -0.00% | 757.0 | +0.00% | 1013.5 | 1030.0 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 223.607 | fall to rise | 1641.6 | -0.00% | 1510.1 | +0.00% | 1663.0 | 1680.6 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 223.607 | rise to fall | 1071.9 | -0.00% | 757.0 | +0.00% | 1094.4 | 1110.9 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 5000 | fall to rise | 2903.1 | +0.00% | 1510.2 | +0.00% | 2924.4 | 2942.1 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 5000 | rise to fall | 1622.8 | -0.00% | 757.3 | +0.00% | 1645.3 | 1661.8 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 10 | fall to fall | 896.5 | +0.00% | 756.7 | +0.00% | 919.1 | 935.5 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 10 | rise to rise | 1204.7 | +0.00% | 1512.0 | +0.00% | 1226.1 | 1243.7 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 223.607 | fall to fall | 978.2 | -0.00% | 756.7 | +0.00% | 1000.7 | 1017.2 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 223.607 | rise to rise | 1279.4 | +0.00% | 1511.5 | +0.00% | 1300.8 | 1318.4 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 5000 | fall to fall | 2173.0 | -0.00% | 800.6 | +0.00% | 2195.0 | 2211.9 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 5000 | rise to rise | 1762.3 | -0.00% | 1517.7 | +0.00% | 1783.3 | 1801.3 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 10 | fall to fall | 1160.0 | +0.00% | 772.4 | +0.00% | 1182.3 | 1198.9 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 10 | rise to rise | 1155.0 | +0.00% | 1508.6 | +0.00% | 1176.4 | 1194.0 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 223.607 | fall to fall | 1202.4 | -0.00% | 771.4 | +0.00% | 1224.7 | 1241.3 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 223.607 | rise to rise | 1230.8 | +0.00% | 1508.6 | +0.00% | 1252.2 | 1269.8 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 5000 | fall to fall | 2695.1 | -0.00% | 794.2 | +0.00% | 2716.8 | 2734.0 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 5000 | rise to rise | 1642.8 | -0.00% | 1516.0 | +0.00% | 1663.9 | 1681.7 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 10 | fall to rise | 1565.7 | +0.00% | 1509.1 | +0.00% | 1587.1 | 1604.7 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 10 | rise to fall | 1036.8 | -0.00% | 754.6 | +0.00% | 1059.3 | 1075.8 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 223.607 | fall to rise | 1644.5 | -0.00% | 1509.1 | +0.00% | 1665.8 | 1683.5 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 223.607 | rise to fall | 1111.1 | -0.00% | 754.6 | +0.00% | 1133.6 | 1150.2 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 5000 | fall to rise | 3132.6 | -0.00% | 1509.1 | +0.00% | 3153.9 | 3171.6 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 5000 | rise to fall | 1602.2 | -0.00% | 757.8 | +0.00% | 1624.7 | 1641.3 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 10 | fall to fall | 981.2 | +0.00% | 756.6 | +0.00% | 1003.8 | 1020.3 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 10 | rise to rise | 1171.3 | +0.00% | 1511.6 | +0.00% | 1192.7 | 1210.4 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 223.607 | fall to fall | 1066.9 | -0.00% | 755.9 | +0.00% | 1089.5 | 1106.0 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 223.607 | rise to rise | 1245.3 | +0.00% | 1511.3 | +0.00% | 1266.8 | 1284.4 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 5000 | fall to fall | 2434.2 | -0.00% | 777.2 | +0.00% | 2456.4 | 2473.3 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 5000 | rise to rise | 1776.3 | -0.00% | 1514.7 | +0.00% | 1797.5 | 1815.4 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 10 | fall to fall | 970.2 | +0.00% | 761.9 | +0.00% | 992.8 | 1009.3 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 10 | rise to rise | 1168.9 | +0.00% | 1512.1 | +0.00% | 1190.4 | 1208.0 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 223.607 | fall to fall | 1055.3 | -0.00% | 761.3 | +0.00% | 1077.9 | 1094.4 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 223.607 | rise to rise | 1243.5 | +0.00% | 1511.8 | +0.00% | 1264.9 | 1282.6 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 5000 | fall to fall | 2394.1 | -0.00% | 796.4 | +0.00% | 2416.4 | 2433.1 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 5000 | rise to rise | 1778.5 | -0.00% | 1515.1 | +0.00% | 1799.7 | 1817.6 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 10 | fall to fall | 981.5 | +0.00% | 761.6 | +0.00% | 1004.1 | 1020.6 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 10 | rise to rise | 1173.6 | +0.00% | 1511.2 | +0.00% | 1195.1 | 1212.7 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 223.607 | fall to fall | 1043.3 | -0.00% | 760.9 | +0.00% | 1065.9 | 1082.4 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 223.607 | rise to rise | 1253.8 | +0.00% | 1510.9 | +0.00% | 1275.3 | 1292.9 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 5000 | fall to fall | 2476.3 | -0.00% | 798.0 | +0.00% | 2498.3 | 2515.3 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 5000 | rise to rise | 1716.7 | -0.00% | 1519.6 | +0.00% | 1737.9 | 1755.8 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | rise, fall | 10 | fall to fall | 998.8 | +0.00% | 756.6 | +0.00% | 1021.4 | 1038.0 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | rise, fall | 10 | rise to rise | 1172.8 | +0.00% | 1511.2 | +0.00% | 1194.2 | 1211.9 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | rise, fall | 223.607 | fall to fall | 1068.0 | -0.00% | 756.0 | +0.00% | 1090.6 | 1107.2 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | rise, fall | 223.607 | rise to rise | 1245.3 | +0.00% | 1510.8 | +0.00% | 1266.8 | 1284.4 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | rise, fall | 5000 | fall to fall | 2583.7 | -0.00% | 775.4 | +0.00% | 2605.8 | 2622.8 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | rise, fall | 5000 | rise to rise | 1727.5 | -0.00% | 1518.2 | +0.00% | 1748.7 | 1766.6 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 10 | fall to fall | 954.5 | +0.00% | 769.1 | +0.00% | 977.2 | 993.6 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 10 | rise to rise | 1170.4 | +0.00% | 1512.1 | +0.00% | 1191.8 | 1209.5 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 223.607 | fall to fall | 1031.3 | -0.00% | 768.4 | +0.00% | 1053.9 | 1070.3 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 223.607 | rise to rise | 1253.1 | +0.00% | 1511.8 | +0.00% | 1274.5 | 1292.2 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 5000 | fall to fall | 2294.4 | -0.00% | 822.9 | +0.00% | 2316.6 | 2333.4 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 5000 | rise to rise | 1754.5 | -0.00% | 1516.6 | +0.00% | 1775.6 | 1793.6 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 10 | fall to rise | 1112.8 | +0.00% | 1488.0 | +0.00% | 1132.2 | 1146.5 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 10 | rise to fall | 485.0 | +0.00% | 652.0 | +0.00% | 504.7 | 518.8 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 223.607 | fall to rise | 1200.5 | +0.00% | 1488.0 | +0.00% | 1220.1 | 1234.2 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 223.607 | rise to fall | 557.2 | -0.00% | 652.0 | -0.00% | 577.1 | 590.9 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 5000 | fall to rise | 2874.8 | -0.00% | 1931.8 | +0.00% | 2894.6 | 2908.4 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 5000 | rise to fall | 1659.8 | -0.00% | 1233.7 | -0.00% | 1680.4 | 1693.3 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 10 | fall to fall | 529.4 | +0.00% | 642.1 | +0.00% | 549.6 | 563.2 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 10 | rise to rise | 552.2 | +0.00% | 716.5 | +0.00% | 570.5 | 586.1 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 223.607 | fall to fall | 627.0 | -0.00% | 642.1 | +0.00% | 647.2 | 660.8 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 223.607 | rise to rise | 617.4 | +0.00% | 717.2 | +0.00% | 635.9 | 651.3 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 5000 | fall to fall | 1422.0 | -0.00% | 649.2 | +0.00% | 1441.5 | 1455.8 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 5000 | rise to rise | 856.7 | -0.00% | 726.9 | +0.00% | 875.0 | 890.6 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 10 | fall to rise | 1097.4 | +0.00% | 1488.0 | +0.00% | 1116.9 | 1131.1 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 10 | rise to fall | 471.9 | +0.00% | 642.0 | +0.00% | 492.0 | 505.7 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 223.607 | fall to rise | 1185.5 | -0.00% | 1488.0 | +0.00% | 1205.2 | 1219.3 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 223.607 | rise to fall | 545.1 | -0.00% | 642.2 | -0.00% | 565.4 | 578.9 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 5000 | fall to rise | 3125.7 | -0.00% | 2108.2 | -0.00% | 3144.5 | 3159.2 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 5000 | rise to fall | 1630.1 | -0.00% | 1229.8 | -0.00% | 1651.0 | 1663.6 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 10 | fall to fall | 520.5 | +0.00% | 652.0 | +0.00% | 539.6 | 554.2 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 10 | rise to rise | 546.9 | +0.00% | 717.3 | +0.00% | 565.1 | 580.8 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 223.607 | fall to fall | 613.3 | -0.00% | 652.0 | +0.00% | 632.8 | 647.1 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 223.607 | rise to rise | 615.5 | -0.00% | 717.3 | +0.00% | 634.0 | 649.4 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 5000 | fall to fall | 1330.1 | -0.00% | 654.2 | +0.00% | 1349.6 | 1363.9 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 5000 | rise to rise | 819.9 | -0.00% | 727.5 | +0.00% | 837.9 | 853.8 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 10 | fall to fall | 408.9 | -0.00% | 357.9 | +0.00% | 413.7 | 417.5 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 10 | rise to rise | 1149.6 | +0.00% | 1483.0 | +0.00% | 1154.7 | 1158.1 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 223.607 | fall to fall | 492.3 | -0.00% | 357.9 | +0.00% | 497.1 | 500.8 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 223.607 | rise to rise | 1220.0 | +0.00% | 1483.0 | +0.00% | 1225.1 | 1228.5 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 5000 | fall to fall | 1323.8 | -0.00% | 398.7 | +0.00% | 1328.5 | 1332.4 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 5000 | rise to rise | 1398.4 | -0.00% | 1487.3 | +0.00% | 1403.3 | 1406.9 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 10 | fall to fall | 392.8 | -0.00% | 358.0 | +0.00% | 397.6 | 401.4 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 10 | rise to rise | 1142.0 | +0.00% | 1482.8 | -0.00% | 1147.2 | 1150.5 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 223.607 | fall to fall | 476.6 | -0.00% | 357.9 | +0.00% | 481.4 | 485.1 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 223.607 | rise to rise | 1203.6 | +0.00% | 1482.7 | +0.00% | 1208.7 | 1212.1 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 5000 | fall to fall | 1306.6 | -0.00% | 385.7 | +0.00% | 1311.3 | 1315.2 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 5000 | rise to rise | 1299.6 | -0.00% | 1487.9 | +0.00% | 1304.4 | 1308.1 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 10 | fall to rise | 1132.5 | +0.00% | 1482.8 | -0.00% | 1137.4 | 1141.0 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 10 | rise to fall | 499.7 | +0.00% | 646.6 | +0.00% | 504.7 | 508.2 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 223.607 | fall to rise | 1221.2 | +0.00% | 1482.8 | +0.00% | 1226.2 | 1229.7 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 223.607 | rise to fall | 572.0 | -0.00% | 646.6 | +0.00% | 577.0 | 580.5 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 5000 | fall to rise | 2895.1 | -0.00% | 1926.3 | +0.00% | 2900.2 | 2903.6 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 5000 | rise to fall | 1678.6 | -0.00% | 1233.1 | -0.00% | 1683.8 | 1687.1 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 10 | fall to rise | 1111.7 | +0.00% | 1463.0 | +0.00% | 1116.8 | 1120.2 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 10 | rise to fall | 494.7 | +0.00% | 646.6 | +0.00% | 499.7 | 503.2 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 223.607 | fall to rise | 1200.0 | -0.00% | 1463.0 | +0.00% | 1205.1 | 1208.5 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 223.607 | rise to fall | 575.8 | -0.00% | 646.6 | +0.00% | 580.8 | 584.3 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 5000 | fall to rise | 2861.9 | -0.00% | 1915.3 | +0.00% | 2867.0 | 2870.4 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 5000 | rise to fall | 1830.2 | -0.00% | 1475.8 | -0.00% | 1835.0 | 1838.7 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 10 | fall to rise | 1099.6 | +0.00% | 1457.1 | +0.00% | 1104.4 | 1107.7 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 10 | rise to fall | 472.2 | +0.00% | 636.1 | +0.00% | 477.0 | 480.4 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 223.607 | fall to rise | 1187.3 | -0.00% | 1457.1 | +0.00% | 1192.1 | 1195.4 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 223.607 | rise to fall | 554.6 | -0.00% | 636.1 | +0.00% | 559.3 | 562.7 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 5000 | fall to rise | 3115.6 | +0.00% | 2087.6 | +0.00% | 3120.1 | 3123.7 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 5000 | rise to fall | 1777.9 | -0.00% | 1480.8 | +0.00% | 1782.3 | 1786.1 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 10 | fall to rise | 1075.6 | +0.00% | 1475.5 | -0.00% | 1080.4 | 1083.7 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 10 | rise to fall | 487.3 | +0.00% | 634.5 | +0.00% | 492.1 | 495.4 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 223.607 | fall to rise | 1163.2 | -0.00% | 1475.5 | +0.00% | 1168.0 | 1171.4 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 223.607 | rise to fall | 569.6 | -0.00% | 634.5 | +0.00% | 574.4 | 577.7 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 5000 | fall to rise | 3083.1 | -0.00% | 2120.7 | -0.00% | 3087.7 | 3091.2 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 5000 | rise to fall | 1810.5 | +0.00% | 1463.0 | -0.00% | 1815.0 | 1818.6 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 10 | fall to rise | 1099.5 | +0.00% | 1457.3 | +0.00% | 1104.3 | 1107.6 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 10 | rise to fall | 472.5 | +0.00% | 636.0 | +0.00% | 477.3 | 480.7 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 223.607 | fall to rise | 1187.4 | -0.00% | 1457.3 | +0.00% | 1192.1 | 1195.5 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 223.607 | rise to fall | 554.7 | -0.00% | 636.0 | +0.00% | 559.5 | 562.9 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 5000 | fall to rise | 3115.6 | +0.00% | 2087.7 | +0.00% | 3120.1 | 3123.7 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 5000 | rise to fall | 1778.0 | -0.00% | 1480.8 | +0.00% | 1782.4 | 1786.1 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 10 | fall to rise | 1075.3 | +0.00% | 1475.6 | -0.00% | 1080.2 | 1083.4 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 10 | rise to fall | 487.5 | +0.00% | 634.3 | +0.00% | 492.2 | 495.6 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 223.607 | fall to rise | 1163.1 | -0.00% | 1475.6 | +0.00% | 1167.9 | 1171.3 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 223.607 | rise to fall | 569.6 | -0.00% | 634.4 | +0.00% | 574.4 | 577.8 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 5000 | fall to rise | 3083.1 | -0.00% | 2120.7 | -0.00% | 3087.6 | 3091.2 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 5000 | rise to fall | 1810.5 | +0.00% | 1463.0 | -0.00% | 1815.0 | 1818.6 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 10 | fall to fall | 540.4 | +0.00% | 634.3 | +0.00% | 545.1 | 548.5 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 10 | rise to rise | 1132.8 | +0.00% | 1455.8 | +0.00% | 1137.5 | 1140.9 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 223.607 | fall to fall | 632.9 | -0.00% | 634.5 | +0.00% | 637.6 | 641.0 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 223.607 | rise to rise | 1197.4 | +0.00% | 1457.2 | +0.00% | 1202.1 | 1205.6 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 5000 | fall to fall | 1332.3 | -0.00% | 639.0 | +0.00% | 1337.0 | 1340.4 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 5000 | rise to rise | 1293.7 | -0.00% | 1459.7 | +0.00% | 1298.4 | 1301.9 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 10 | fall to rise | 1108.2 | +0.00% | 1455.9 | -0.00% | 1112.9 | 1116.3 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 10 | rise to fall | 490.1 | +0.00% | 634.0 | +0.00% | 494.8 | 498.2 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 223.607 | fall to rise | 1196.8 | +0.00% | 1456.4 | +0.00% | 1201.5 | 1204.9 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 223.607 | rise to fall | 562.3 | -0.00% | 634.3 | +0.00% | 567.0 | 570.4 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 5000 | fall to rise | 2866.6 | -0.00% | 1907.5 | +0.00% | 2871.4 | 2874.7 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 5000 | rise to fall | 1660.5 | -0.00% | 1222.4 | -0.00% | 1665.4 | 1668.6 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 10 | fall to fall | 331.1 | -2.30% | 577.6 | -1.12% | 611.3 | 864.5 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 10 | rise to rise | 852.1 | +0.12% | 1582.9 | +0.40% | 1169.6 | 1390.9 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 223.607 | fall to fall | 431.1 | -1.77% | 577.7 | -1.12% | 711.4 | 964.5 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 223.607 | rise to rise | 935.2 | +0.03% | 1582.9 | +0.38% | 1253.2 | 1474.0 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 5000 | fall to fall | 1577.9 | -0.13% | 614.7 | -0.42% | 1821.2 | 2080.1 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 5000 | rise to rise | 1344.0 | -0.04% | 1566.6 | +0.03% | 1653.0 | 1882.0 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=0 | fall | 10 | fall to fall | 321.8 | -2.03% | 578.3 | -1.17% | 599.8 | 851.9 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=0 | fall | 223.607 | fall to fall | 421.9 | -1.53% | 578.3 | -1.17% | 700.0 | 952.0 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=0 | fall | 5000 | fall to fall | 1486.8 | -0.15% | 614.9 | -0.54% | 1749.8 | 1990.6 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=1 | rise | 10 | fall to rise | 794.7 | -0.03% | 1581.3 | +0.33% | 1108.2 | 1333.5 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=1 | rise | 223.607 | fall to rise | 879.9 | -0.01% | 1578.9 | +0.24% | 1193.9 | 1418.7 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=1 | rise | 5000 | fall to rise | 2552.0 | -0.01% | 2033.5 | -0.01% | 2857.7 | 3053.7 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 10 | fall to rise | 1038.0 | +0.00% | 1496.2 | +0.00% | 1059.1 | 1076.6 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 10 | rise to fall | 526.6 | +0.00% | 733.6 | +0.00% | 549.1 | 565.1 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 223.607 | fall to rise | 1140.7 | -0.00% | 1496.2 | +0.00% | 1161.8 | 1179.2 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 223.607 | rise to fall | 616.2 | -0.00% | 733.6 | -0.00% | 638.8 | 654.7 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 5000 | fall to rise | 3363.0 | -0.00% | 2090.1 | +0.00% | 3384.9 | 3401.3 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 5000 | rise to fall | 2131.1 | -0.00% | 1597.0 | -0.00% | 2153.1 | 2169.3 | pass |
| buf_1 | A to X combinational |  | rise, fall | 10 | fall to fall | 613.7 | +0.00% | 760.1 | +0.00% | 627.7 | 637.7 | pass |
| buf_1 | A to X combinational |  | rise, fall | 10 | rise to rise | 1086.3 | +0.00% | 1508.5 | +0.00% | 1099.5 | 1110.3 | pass |
| buf_1 | A to X combinational |  | rise, fall | 223.607 | fall to fall | 706.0 | -0.00% | 760.1 | +0.00% | 720.1 | 730.0 | pass |
| buf_1 | A to X combinational |  | rise, fall | 223.607 | rise to rise | 1151.0 | +0.00% | 1508.4 | +0.00% | 1164.2 | 1175.0 | pass |
| buf_1 | A to X combinational |  | rise, fall | 5000 | fall to fall | 1389.3 | -0.00% | 770.7 | +0.00% | 1403.0 | 1413.3 | pass |
| buf_1 | A to X combinational |  | rise, fall | 5000 | rise to rise | 1325.7 | -0.00% | 1514.9 | +0.00% | 1338.8 | 1349.7 | pass |
