# Sign-off pi against its ladder at tt_100C_1v80

Made by `python -m sortarc.checks.pi_ladder -j 4 --build build --corner tt_100C_1v80 fa_1 maj3_1 xnor2_2 a2bb2oi_1 mux2i_1 ebufn_8 inv_1 buf_1`. Each output drives a met1 line of 20 segments whose capacitance equals its written max_capacitance, and the pi that matches the line's first three admittance moments. For every arc, timing sense and output edge, the state with the largest lumped delay at that capacitance was simulated on the ladder, on its pi and on the capacitance lumped, at the first, middle and last slew of the grid. The pi's delay and 20 to 80% transition at the driving point must lie within 5% or 2 ps of the ladder's, whichever is larger. The lumped and far-end figures are given as measured and are not judged. Three-state disable arcs are not run, because their delay is measured with the output held at half the supply and the load has no effect.

The met1 values are 0.8929 ohm/um at 30 C and 0.172375 fF/um, and resistance is scaled by 1.224046 at 100 C.

The loads were written to `build/sta/tt_100C_1v80/signoff_loads_tt_100C_1v80.spef` and read back for the decks. OpenSTA read them with the written library and no warning, and every output driver was annotated.

The sign-off loads are listed below.

| Cell | Output | max_capacitance (pF) | Length (um) | Ladder R (ohm) | C1 (pF) | R (ohm) | C2 (pF) |
|---|---|---|---|---|---|---|---|
| fa_1 | COUT | 0.15259 | 885.2 | 967.5 | 0.02559 | 465.3 | 0.12700 |
| fa_1 | SUM | 0.15240 | 884.1 | 966.3 | 0.02556 | 464.7 | 0.12684 |
| maj3_1 | X | 0.15251 | 884.8 | 967.0 | 0.02558 | 465.0 | 0.12694 |
| xnor2_2 | Y | 0.12635 | 733.0 | 801.1 | 0.02119 | 385.3 | 0.10516 |
| a2bb2oi_1 | Y | 0.07234 | 419.6 | 458.7 | 0.01213 | 220.6 | 0.06021 |
| mux2i_1 | Y | 0.07234 | 419.6 | 458.7 | 0.01213 | 220.6 | 0.06021 |
| ebufn_8 | Z | 0.41068 | 2382.5 | 2603.9 | 0.06887 | 1252.2 | 0.34180 |
| inv_1 | Y | 0.14958 | 867.8 | 948.4 | 0.02509 | 456.1 | 0.12449 |
| buf_1 | X | 0.12060 | 699.7 | 764.7 | 0.02023 | 367.7 | 0.10038 |

Each point is listed below, with the pi's error against the ladder.

| Cell | Arc | State | Slowest for | Slew (ps) | Edges | Ladder delay (ps) | Pi delay | Ladder transition (ps) | Pi transition | Lumped delay (ps) | Far-end delay (ps) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 10 | fall to fall | 792.0 | -0.00% | 758.8 | +0.00% | 835.2 | 866.4 | pass |
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 10 | rise to rise | 1085.1 | +0.00% | 1529.8 | +0.00% | 1124.8 | 1159.5 | pass |
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 122.474 | fall to fall | 828.6 | -0.00% | 758.8 | +0.00% | 871.7 | 902.9 | pass |
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 122.474 | rise to rise | 1114.0 | +0.00% | 1529.6 | +0.00% | 1153.7 | 1188.4 | pass |
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 1500 | fall to fall | 1192.6 | -0.00% | 762.7 | +0.00% | 1235.6 | 1266.9 | pass |
| fa_1 | A to COUT combinational | B=1 CIN=0 | rise | 1500 | rise to rise | 1215.7 | -0.00% | 1530.5 | +0.00% | 1255.2 | 1290.1 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 10 | fall to fall | 797.1 | -0.00% | 759.4 | +0.00% | 840.3 | 871.5 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 10 | rise to rise | 1084.8 | +0.00% | 1529.5 | +0.00% | 1124.5 | 1159.2 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 122.474 | fall to fall | 831.8 | -0.00% | 759.1 | +0.00% | 875.0 | 906.2 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 122.474 | rise to rise | 1114.7 | +0.00% | 1529.4 | +0.00% | 1154.4 | 1189.1 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 1500 | fall to fall | 1199.0 | -0.00% | 762.8 | +0.00% | 1242.0 | 1273.4 | pass |
| fa_1 | A to COUT combinational | B=0 CIN=1 | rise, fall | 1500 | rise to rise | 1216.6 | -0.00% | 1530.4 | +0.00% | 1256.1 | 1291.0 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 10 | fall to fall | 784.6 | -0.00% | 760.8 | +0.00% | 827.8 | 858.9 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 10 | rise to rise | 1086.4 | +0.00% | 1529.8 | +0.00% | 1126.1 | 1160.8 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 122.474 | fall to fall | 815.6 | -0.00% | 760.7 | +0.00% | 858.8 | 889.9 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 122.474 | rise to rise | 1122.6 | +0.00% | 1529.7 | +0.00% | 1162.3 | 1197.0 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 1500 | fall to fall | 1163.7 | -0.00% | 771.9 | +0.00% | 1206.6 | 1238.0 | pass |
| fa_1 | B to COUT combinational | A=1 CIN=0 | rise | 1500 | rise to rise | 1242.8 | -0.00% | 1531.5 | +0.00% | 1282.1 | 1317.1 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 10 | fall to fall | 808.0 | -0.00% | 759.4 | +0.00% | 851.1 | 882.3 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 10 | rise to rise | 1085.3 | +0.00% | 1529.3 | +0.00% | 1125.0 | 1159.7 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 122.474 | fall to fall | 834.7 | -0.00% | 759.1 | +0.00% | 877.9 | 909.1 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 122.474 | rise to rise | 1114.4 | +0.00% | 1529.3 | +0.00% | 1154.1 | 1188.8 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 1500 | fall to fall | 1283.8 | +0.00% | 763.9 | +0.00% | 1326.6 | 1358.1 | pass |
| fa_1 | B to COUT combinational | A=0 CIN=1 | fall | 1500 | rise to rise | 1200.1 | -0.00% | 1532.2 | +0.00% | 1239.6 | 1274.4 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 10 | fall to fall | 783.1 | -0.00% | 758.8 | +0.00% | 826.3 | 857.5 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 10 | rise to rise | 1081.1 | +0.00% | 1529.3 | +0.00% | 1120.8 | 1155.5 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 122.474 | fall to fall | 816.4 | -0.00% | 758.8 | +0.00% | 859.6 | 890.8 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 122.474 | rise to rise | 1117.3 | -0.00% | 1529.3 | +0.00% | 1157.0 | 1191.7 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 1500 | fall to fall | 1260.6 | +0.00% | 763.4 | +0.00% | 1303.4 | 1334.8 | pass |
| fa_1 | CIN to COUT combinational | A=0 B=1 | rise, fall | 1500 | rise to rise | 1229.2 | -0.00% | 1531.0 | +0.00% | 1268.5 | 1303.5 | pass |
| fa_1 | CIN to COUT combinational | A=1 B=0 | rise | 10 | fall to fall | 776.6 | +0.00% | 760.8 | +0.00% | 819.8 | 850.9 | pass |
| fa_1 | CIN to COUT combinational | A=1 B=0 | rise | 10 | rise to rise | 1080.9 | +0.00% | 1529.4 | +0.00% | 1120.6 | 1155.3 | pass |
| fa_1 | CIN to COUT combinational | A=1 B=0 | rise | 122.474 | fall to fall | 809.8 | -0.00% | 760.7 | +0.00% | 853.0 | 884.2 | pass |
| fa_1 | CIN to COUT combinational | A=1 B=0 | rise | 122.474 | rise to rise | 1117.5 | -0.00% | 1529.4 | +0.00% | 1157.2 | 1191.9 | pass |
| fa_1 | CIN to COUT combinational | A=1 B=0 | rise | 1500 | fall to fall | 1246.7 | -0.00% | 767.5 | +0.00% | 1289.5 | 1320.9 | pass |
| fa_1 | CIN to COUT combinational | A=1 B=0 | rise | 1500 | rise to rise | 1229.2 | -0.00% | 1531.2 | +0.00% | 1268.6 | 1303.6 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 10 | fall to fall | 760.8 | -0.00% | 757.5 | +0.00% | 803.7 | 835.0 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 10 | rise to rise | 1101.6 | +0.00% | 1528.6 | +0.00% | 1141.1 | 1175.8 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 122.474 | fall to fall | 798.8 | -0.00% | 757.5 | +0.00% | 841.8 | 873.0 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 122.474 | rise to rise | 1125.5 | +0.00% | 1528.6 | +0.00% | 1165.1 | 1199.7 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 1500 | fall to fall | 1148.8 | -0.00% | 760.4 | +0.00% | 1191.5 | 1222.9 | pass |
| fa_1 | A to SUM combinational | B=1 CIN=1 | rise | 1500 | rise to rise | 1204.5 | -0.00% | 1529.8 | +0.00% | 1243.9 | 1278.7 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 10 | fall to fall | 879.9 | -0.00% | 763.8 | +0.00% | 922.6 | 954.0 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 10 | rise to rise | 1073.5 | +0.00% | 1527.8 | +0.00% | 1113.1 | 1147.7 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 122.474 | fall to fall | 910.5 | -0.00% | 763.8 | +0.00% | 953.3 | 984.7 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 122.474 | rise to rise | 1104.6 | +0.00% | 1527.8 | +0.00% | 1144.2 | 1178.8 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 1500 | fall to fall | 1207.0 | -0.00% | 768.6 | +0.00% | 1249.6 | 1281.1 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=0 | fall | 1500 | rise to rise | 1191.1 | -0.00% | 1528.9 | +0.00% | 1230.5 | 1265.3 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 10 | fall to rise | 1314.3 | -0.00% | 1527.2 | +0.00% | 1353.8 | 1388.5 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 10 | rise to fall | 789.6 | -0.00% | 756.5 | +0.00% | 832.6 | 863.8 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 122.474 | fall to rise | 1349.7 | -0.00% | 1527.2 | +0.00% | 1389.3 | 1423.9 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 122.474 | rise to fall | 818.6 | -0.00% | 756.5 | +0.00% | 861.6 | 892.8 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 1500 | fall to rise | 1700.5 | -0.00% | 1527.2 | +0.00% | 1740.0 | 1774.7 | pass |
| fa_1 | A to SUM combinational | B=0 CIN=1 | rise, fall | 1500 | rise to fall | 919.5 | -0.00% | 756.1 | +0.00% | 962.5 | 993.7 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 10 | fall to fall | 735.6 | -0.00% | 756.5 | +0.00% | 778.6 | 809.8 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 10 | rise to rise | 1101.0 | +0.00% | 1529.2 | +0.00% | 1140.6 | 1175.2 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 122.474 | fall to fall | 770.8 | -0.00% | 756.5 | +0.00% | 813.8 | 845.0 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 122.474 | rise to rise | 1130.5 | -0.00% | 1529.2 | +0.00% | 1170.1 | 1204.7 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 1500 | fall to fall | 1104.1 | -0.00% | 759.8 | +0.00% | 1146.9 | 1178.3 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=1 | rise | 1500 | rise to rise | 1240.7 | -0.00% | 1532.6 | +0.00% | 1279.9 | 1314.8 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 10 | fall to fall | 883.4 | -0.00% | 765.1 | +0.00% | 926.2 | 957.6 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 10 | rise to rise | 1066.5 | +0.00% | 1527.4 | +0.00% | 1106.0 | 1140.6 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 122.474 | fall to fall | 913.2 | -0.00% | 765.1 | +0.00% | 956.0 | 987.3 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 122.474 | rise to rise | 1098.2 | +0.00% | 1527.5 | +0.00% | 1137.8 | 1172.4 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 1500 | fall to fall | 1292.0 | -0.00% | 774.2 | +0.00% | 1334.5 | 1366.0 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=0 | fall | 1500 | rise to rise | 1169.2 | -0.00% | 1528.4 | +0.00% | 1208.5 | 1243.4 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 10 | fall to rise | 1323.0 | -0.00% | 1527.3 | +0.00% | 1362.6 | 1397.2 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 10 | rise to fall | 811.9 | -0.00% | 757.1 | +0.00% | 854.9 | 886.1 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 122.474 | fall to rise | 1350.4 | -0.00% | 1527.3 | +0.00% | 1389.9 | 1424.6 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 122.474 | rise to fall | 837.9 | -0.00% | 757.3 | +0.00% | 880.9 | 912.1 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 1500 | fall to rise | 1784.7 | -0.00% | 1527.2 | +0.00% | 1824.2 | 1858.9 | pass |
| fa_1 | B to SUM combinational | A=0 CIN=1 | rise, fall | 1500 | rise to fall | 910.1 | -0.00% | 756.9 | +0.00% | 953.1 | 984.3 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 10 | fall to rise | 1299.0 | -0.00% | 1527.8 | +0.00% | 1338.6 | 1373.2 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 10 | rise to fall | 781.6 | -0.00% | 757.0 | +0.00% | 824.6 | 855.8 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 122.474 | fall to rise | 1330.4 | -0.00% | 1527.8 | +0.00% | 1370.0 | 1404.6 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 122.474 | rise to fall | 816.9 | -0.00% | 757.0 | +0.00% | 859.9 | 891.0 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 1500 | fall to rise | 1653.4 | -0.00% | 1527.8 | +0.00% | 1692.9 | 1727.6 | pass |
| fa_1 | B to SUM combinational | A=1 CIN=0 | fall | 1500 | rise to fall | 941.1 | -0.00% | 756.3 | +0.00% | 984.1 | 1015.2 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 10 | fall to fall | 726.1 | +0.00% | 756.9 | +0.00% | 769.1 | 800.3 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 10 | rise to rise | 1098.2 | +0.00% | 1528.9 | +0.00% | 1137.8 | 1172.4 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 122.474 | fall to fall | 757.9 | -0.00% | 757.0 | +0.00% | 801.0 | 832.1 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 122.474 | rise to rise | 1130.8 | -0.00% | 1528.7 | +0.00% | 1170.4 | 1205.0 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 1500 | fall to fall | 1070.7 | -0.00% | 768.4 | +0.00% | 1113.4 | 1144.8 | pass |
| fa_1 | CIN to SUM combinational | A=1 B=1 | rise | 1500 | rise to rise | 1248.7 | -0.00% | 1531.7 | +0.00% | 1287.8 | 1322.8 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 10 | fall to fall | 874.0 | +0.00% | 764.5 | +0.00% | 916.8 | 948.1 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 10 | rise to rise | 1069.0 | +0.00% | 1527.2 | +0.00% | 1108.6 | 1143.2 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 122.474 | fall to fall | 887.3 | -0.00% | 764.0 | +0.00% | 930.1 | 961.5 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 122.474 | rise to rise | 1098.1 | +0.00% | 1527.2 | +0.00% | 1137.6 | 1172.2 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 1500 | fall to fall | 1327.9 | -0.00% | 770.3 | +0.00% | 1370.2 | 1401.9 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=0 | fall | 1500 | rise to rise | 1150.3 | -0.00% | 1530.5 | +0.00% | 1189.7 | 1224.5 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 10 | fall to rise | 1300.5 | -0.00% | 1527.4 | +0.00% | 1340.0 | 1374.7 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 10 | rise to fall | 809.6 | -0.00% | 757.4 | +0.00% | 852.6 | 883.8 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 122.474 | fall to rise | 1333.7 | -0.00% | 1527.5 | +0.00% | 1373.2 | 1407.9 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 122.474 | rise to fall | 839.9 | -0.00% | 757.5 | +0.00% | 882.9 | 914.1 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 1500 | fall to rise | 1757.7 | -0.00% | 1527.6 | +0.00% | 1797.2 | 1831.9 | pass |
| fa_1 | CIN to SUM combinational | A=0 B=1 | rise, fall | 1500 | rise to fall | 933.8 | -0.00% | 763.0 | +0.00% | 976.8 | 1008.0 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 10 | fall to fall | 774.2 | -0.00% | 758.2 | +0.00% | 817.2 | 848.5 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 10 | rise to rise | 1078.7 | +0.00% | 1528.8 | +0.00% | 1118.4 | 1153.1 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 122.474 | fall to fall | 809.3 | -0.00% | 758.0 | +0.00% | 852.3 | 883.6 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 122.474 | rise to rise | 1107.4 | +0.00% | 1528.7 | +0.00% | 1147.0 | 1181.7 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 1500 | fall to fall | 1169.3 | -0.00% | 760.9 | +0.00% | 1212.2 | 1243.6 | pass |
| maj3_1 | A to X combinational | B=1 C=0 | rise, fall | 1500 | rise to rise | 1201.2 | -0.00% | 1529.6 | +0.00% | 1240.6 | 1275.5 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 10 | fall to fall | 768.1 | -0.00% | 759.2 | +0.00% | 811.2 | 842.4 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 10 | rise to rise | 1078.4 | +0.00% | 1529.0 | +0.00% | 1118.0 | 1152.7 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 122.474 | fall to fall | 803.0 | -0.00% | 758.8 | +0.00% | 846.1 | 877.2 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 122.474 | rise to rise | 1107.5 | +0.00% | 1528.9 | +0.00% | 1147.1 | 1181.8 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 1500 | fall to fall | 1158.0 | -0.00% | 763.6 | +0.00% | 1200.9 | 1232.2 | pass |
| maj3_1 | A to X combinational | B=0 C=1 | rise | 1500 | rise to rise | 1203.5 | -0.00% | 1529.8 | +0.00% | 1242.9 | 1277.8 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 10 | fall to fall | 775.6 | +0.00% | 759.3 | +0.00% | 818.7 | 849.9 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 10 | rise to rise | 1080.0 | +0.00% | 1528.7 | +0.00% | 1119.6 | 1154.3 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 122.474 | fall to fall | 799.2 | -0.00% | 758.9 | +0.00% | 842.3 | 873.5 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 122.474 | rise to rise | 1114.8 | +0.00% | 1528.5 | +0.00% | 1154.4 | 1189.0 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 1500 | fall to fall | 1215.8 | -0.00% | 769.5 | +0.00% | 1258.4 | 1290.0 | pass |
| maj3_1 | B to X combinational | A=0 C=1 | rise, fall | 1500 | rise to rise | 1208.5 | -0.00% | 1532.5 | +0.00% | 1247.8 | 1282.8 | pass |
| maj3_1 | B to X combinational | A=1 C=0 | rise | 10 | fall to fall | 767.5 | +0.00% | 761.3 | +0.00% | 810.7 | 841.8 | pass |
| maj3_1 | B to X combinational | A=1 C=0 | rise | 10 | rise to rise | 1079.9 | +0.00% | 1528.9 | +0.00% | 1119.5 | 1154.2 | pass |
| maj3_1 | B to X combinational | A=1 C=0 | rise | 122.474 | fall to fall | 791.3 | -0.00% | 760.9 | +0.00% | 834.4 | 865.5 | pass |
| maj3_1 | B to X combinational | A=1 C=0 | rise | 122.474 | rise to rise | 1115.4 | +0.00% | 1528.7 | +0.00% | 1155.1 | 1189.7 | pass |
| maj3_1 | B to X combinational | A=1 C=0 | rise | 1500 | fall to fall | 1199.5 | -0.00% | 774.5 | +0.00% | 1242.1 | 1273.6 | pass |
| maj3_1 | B to X combinational | A=1 C=0 | rise | 1500 | rise to rise | 1208.5 | -0.00% | 1532.7 | +0.00% | 1247.9 | 1282.8 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 10 | fall to fall | 760.3 | +0.00% | 761.2 | +0.00% | 803.4 | 834.5 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 10 | rise to rise | 1079.8 | +0.00% | 1529.0 | +0.00% | 1119.4 | 1154.1 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 122.474 | fall to fall | 789.8 | -0.00% | 760.8 | +0.00% | 832.9 | 864.1 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 122.474 | rise to rise | 1116.1 | +0.00% | 1528.9 | +0.00% | 1155.7 | 1190.4 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 1500 | fall to fall | 1127.0 | -0.00% | 773.4 | +0.00% | 1169.9 | 1201.2 | pass |
| maj3_1 | C to X combinational | A=1 B=0 | rise | 1500 | rise to rise | 1228.1 | -0.00% | 1530.8 | +0.00% | 1267.4 | 1302.4 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | fall | 10 | fall to fall | 784.9 | -0.00% | 758.4 | +0.00% | 827.9 | 859.2 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | fall | 10 | rise to rise | 1079.2 | +0.00% | 1528.6 | +0.00% | 1118.8 | 1153.5 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | fall | 122.474 | fall to fall | 812.4 | -0.00% | 757.9 | +0.00% | 855.4 | 886.7 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | fall | 122.474 | rise to rise | 1106.7 | +0.00% | 1528.5 | +0.00% | 1146.4 | 1181.0 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | fall | 1500 | fall to fall | 1250.8 | -0.00% | 762.4 | +0.00% | 1293.5 | 1325.0 | pass |
| maj3_1 | C to X combinational | A=0 B=1 | fall | 1500 | rise to rise | 1183.6 | -0.00% | 1531.5 | +0.00% | 1223.0 | 1257.9 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 10 | fall to rise | 893.2 | +0.00% | 1274.1 | +0.00% | 921.6 | 944.1 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 10 | rise to fall | 389.2 | +0.00% | 560.2 | -0.00% | 418.6 | 440.1 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 122.474 | fall to rise | 932.2 | +0.00% | 1274.1 | +0.00% | 960.7 | 983.0 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 122.474 | rise to fall | 420.4 | -0.00% | 560.2 | +0.00% | 450.0 | 471.3 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 1500 | fall to rise | 1370.7 | -0.00% | 1315.9 | +0.00% | 1398.7 | 1421.5 | pass |
| xnor2_2 | A to Y combinational | B=0 | rise, fall | 1500 | rise to fall | 756.0 | -0.00% | 690.7 | +0.00% | 786.2 | 806.3 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 10 | fall to fall | 419.4 | +0.00% | 552.7 | -0.00% | 449.6 | 470.4 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 10 | rise to rise | 455.0 | +0.01% | 647.9 | -0.00% | 482.1 | 506.3 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 122.474 | fall to fall | 463.6 | -0.00% | 552.8 | -0.00% | 493.8 | 514.6 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 122.474 | rise to rise | 482.8 | +0.00% | 648.2 | -0.00% | 510.1 | 534.1 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 1500 | fall to fall | 701.3 | -0.00% | 554.6 | +0.00% | 731.0 | 752.3 | pass |
| xnor2_2 | A to Y combinational | B=1 | rise, fall | 1500 | rise to rise | 539.9 | -0.00% | 650.9 | +0.00% | 567.0 | 591.2 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 10 | fall to rise | 882.3 | +0.01% | 1274.1 | -0.00% | 910.7 | 933.2 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 10 | rise to fall | 380.0 | +0.01% | 552.7 | -0.00% | 410.1 | 431.0 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 122.474 | fall to rise | 922.2 | -0.00% | 1274.1 | +0.00% | 950.7 | 973.0 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 122.474 | rise to fall | 411.9 | -0.00% | 552.8 | -0.00% | 442.2 | 462.9 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 1500 | fall to rise | 1443.6 | -0.00% | 1328.2 | +0.00% | 1470.9 | 1494.4 | pass |
| xnor2_2 | B to Y combinational | A=0 | rise, fall | 1500 | rise to fall | 743.6 | -0.00% | 685.4 | +0.00% | 774.4 | 793.9 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 10 | fall to fall | 413.0 | +0.00% | 560.1 | -0.00% | 441.9 | 463.9 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 10 | rise to rise | 451.5 | +0.01% | 648.4 | -0.00% | 478.5 | 502.7 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 122.474 | fall to fall | 454.4 | -0.00% | 560.2 | -0.00% | 483.6 | 505.4 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 122.474 | rise to rise | 482.1 | -0.00% | 648.5 | -0.00% | 509.2 | 533.3 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 1500 | fall to fall | 665.5 | -0.00% | 557.3 | +0.00% | 695.0 | 716.5 | pass |
| xnor2_2 | B to Y combinational | A=1 | rise, fall | 1500 | rise to rise | 543.1 | -0.00% | 651.3 | +0.00% | 570.1 | 594.4 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 10 | fall to fall | 356.6 | -0.00% | 361.1 | +0.00% | 365.9 | 373.3 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 10 | rise to rise | 1050.1 | +0.00% | 1434.7 | +0.00% | 1059.7 | 1066.8 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 122.474 | fall to fall | 392.8 | -0.00% | 361.2 | +0.00% | 402.1 | 409.5 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 122.474 | rise to rise | 1081.5 | +0.00% | 1434.7 | +0.00% | 1091.1 | 1098.1 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 1500 | fall to fall | 642.2 | -0.00% | 368.3 | +0.00% | 651.4 | 658.9 | pass |
| a2bb2oi_1 | A1_N to Y combinational | A2_N=0 B1=0 B2=1 | rise, fall | 1500 | rise to rise | 1117.0 | -0.00% | 1435.7 | +0.00% | 1126.3 | 1133.7 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 10 | fall to fall | 344.9 | -0.00% | 361.2 | +0.00% | 354.3 | 361.6 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 10 | rise to rise | 1044.7 | +0.00% | 1434.6 | +0.00% | 1054.3 | 1061.3 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 122.474 | fall to fall | 383.4 | -0.00% | 361.2 | +0.00% | 392.7 | 400.1 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 122.474 | rise to rise | 1070.8 | +0.00% | 1434.6 | +0.00% | 1080.4 | 1087.4 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 1500 | fall to fall | 648.6 | -0.00% | 367.6 | +0.00% | 657.7 | 665.3 | pass |
| a2bb2oi_1 | A2_N to Y combinational | A1_N=0 B1=0 B2=1 | rise, fall | 1500 | rise to rise | 1075.3 | -0.00% | 1435.5 | +0.00% | 1084.7 | 1092.0 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 10 | fall to rise | 1037.9 | +0.00% | 1434.6 | -0.00% | 1047.2 | 1054.5 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 10 | rise to fall | 463.6 | +0.00% | 624.8 | +0.00% | 473.3 | 480.2 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 122.474 | fall to rise | 1077.3 | +0.00% | 1434.6 | +0.00% | 1086.7 | 1093.9 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 122.474 | rise to fall | 495.1 | -0.00% | 624.7 | +0.00% | 504.8 | 511.7 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 1500 | fall to rise | 1514.9 | -0.00% | 1466.1 | +0.00% | 1524.1 | 1531.6 | pass |
| a2bb2oi_1 | B1 to Y combinational | A1_N=1 A2_N=0 B2=1 | rise, fall | 1500 | rise to fall | 842.3 | -0.00% | 745.2 | +0.00% | 852.2 | 858.8 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 10 | fall to rise | 1024.9 | +0.00% | 1420.3 | -0.00% | 1034.5 | 1041.5 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 10 | rise to fall | 460.1 | +0.00% | 624.8 | +0.00% | 469.7 | 476.7 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 122.474 | fall to rise | 1064.1 | -0.00% | 1420.3 | +0.00% | 1073.7 | 1080.7 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 122.474 | rise to fall | 496.9 | -0.00% | 624.8 | +0.00% | 506.5 | 513.5 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 1500 | fall to rise | 1498.8 | -0.00% | 1453.0 | +0.00% | 1508.1 | 1515.4 | pass |
| a2bb2oi_1 | B2 to Y combinational | A1_N=1 A2_N=0 B1=1 | rise, fall | 1500 | rise to fall | 940.7 | -0.00% | 809.6 | +0.00% | 950.1 | 957.2 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 10 | fall to rise | 1031.1 | +0.00% | 1438.3 | -0.00% | 1040.6 | 1047.7 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 10 | rise to fall | 453.1 | +0.00% | 626.0 | +0.00% | 462.5 | 469.7 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 122.474 | fall to rise | 1070.9 | -0.00% | 1438.3 | +0.00% | 1080.3 | 1087.5 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 122.474 | rise to fall | 490.7 | -0.00% | 626.0 | +0.00% | 500.1 | 507.3 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 1500 | fall to rise | 1587.0 | -0.00% | 1476.6 | +0.00% | 1595.9 | 1603.6 | pass |
| mux2i_1 | A0 to Y combinational | A1=1 S=0 | rise | 1500 | rise to fall | 931.9 | +0.00% | 814.2 | +0.00% | 941.1 | 948.4 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 10 | fall to rise | 1018.0 | +0.00% | 1451.6 | -0.00% | 1027.2 | 1034.6 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 10 | rise to fall | 462.1 | +0.00% | 625.6 | +0.00% | 471.8 | 478.8 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 122.474 | fall to rise | 1057.7 | -0.00% | 1451.6 | +0.00% | 1066.9 | 1074.3 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 122.474 | rise to fall | 499.7 | -0.00% | 625.7 | +0.00% | 509.4 | 516.4 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 1500 | fall to rise | 1574.0 | -0.00% | 1492.2 | +0.00% | 1582.7 | 1590.6 | pass |
| mux2i_1 | A0 to Y combinational | A1=0 S=0 | fall | 1500 | rise to fall | 942.7 | -0.00% | 809.1 | +0.00% | 952.2 | 959.3 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 10 | fall to rise | 1031.1 | +0.00% | 1438.4 | +0.00% | 1040.6 | 1047.7 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 10 | rise to fall | 453.3 | +0.00% | 626.0 | +0.00% | 462.7 | 469.9 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 122.474 | fall to rise | 1070.9 | -0.00% | 1438.4 | +0.00% | 1080.3 | 1087.5 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 122.474 | rise to fall | 490.8 | -0.00% | 626.0 | +0.00% | 500.2 | 507.4 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 1500 | fall to rise | 1587.0 | -0.00% | 1476.7 | +0.00% | 1596.0 | 1603.6 | pass |
| mux2i_1 | A1 to Y combinational | A0=1 S=1 | rise | 1500 | rise to fall | 932.0 | +0.00% | 814.1 | +0.00% | 941.1 | 948.5 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 10 | fall to rise | 1017.8 | +0.00% | 1451.7 | -0.00% | 1027.1 | 1034.5 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 10 | rise to fall | 462.3 | +0.00% | 625.6 | +0.00% | 471.9 | 478.9 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 122.474 | fall to rise | 1057.6 | -0.00% | 1451.7 | +0.00% | 1066.8 | 1074.3 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 122.474 | rise to fall | 499.7 | -0.00% | 625.6 | +0.00% | 509.4 | 516.3 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 1500 | fall to rise | 1573.9 | -0.00% | 1492.3 | +0.00% | 1582.7 | 1590.6 | pass |
| mux2i_1 | A1 to Y combinational | A0=0 S=1 | fall | 1500 | rise to fall | 942.7 | -0.00% | 809.0 | +0.00% | 952.2 | 959.3 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 10 | fall to fall | 497.5 | +0.00% | 625.5 | +0.00% | 507.2 | 514.1 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 10 | rise to rise | 1052.9 | +0.00% | 1437.5 | +0.00% | 1062.2 | 1069.5 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 122.474 | fall to fall | 539.5 | -0.00% | 625.7 | +0.00% | 549.2 | 556.2 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 122.474 | rise to rise | 1081.6 | +0.00% | 1438.0 | +0.00% | 1090.9 | 1098.2 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 1500 | fall to fall | 749.9 | -0.00% | 626.6 | +0.00% | 759.5 | 766.5 | pass |
| mux2i_1 | S to Y combinational | A0=1 A1=0 | rise, fall | 1500 | rise to rise | 1095.1 | -0.00% | 1438.9 | +0.00% | 1104.4 | 1111.7 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 10 | fall to rise | 1036.2 | +0.00% | 1437.4 | +0.00% | 1045.5 | 1052.9 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 10 | rise to fall | 463.6 | +0.00% | 625.3 | +0.00% | 473.2 | 480.2 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 122.474 | fall to rise | 1075.9 | +0.00% | 1437.6 | +0.00% | 1085.3 | 1092.5 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 122.474 | rise to fall | 495.1 | -0.00% | 625.5 | +0.00% | 504.7 | 511.7 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 1500 | fall to rise | 1514.7 | -0.00% | 1469.6 | +0.00% | 1523.9 | 1531.3 | pass |
| mux2i_1 | S to Y combinational | A0=0 A1=1 | rise, fall | 1500 | rise to fall | 842.5 | -0.00% | 745.9 | +0.00% | 852.5 | 859.1 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 10 | fall to fall | 196.6 | +0.56% | 344.4 | -3.35% | 426.9 | 717.9 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 10 | rise to rise | 481.7 | -0.57% | 1115.7 | -0.45% | 801.9 | 1057.9 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 122.474 | fall to fall | 241.7 | +0.45% | 344.4 | -3.33% | 472.1 | 763.1 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 122.474 | rise to rise | 519.4 | -0.64% | 1115.6 | -0.45% | 839.8 | 1095.6 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 1500 | fall to fall | 593.0 | +0.10% | 360.1 | -2.85% | 808.2 | 1100.2 | pass |
| ebufn_8 | A to Z combinational | TE_B=0 | rise, fall | 1500 | rise to rise | 633.1 | -0.72% | 1108.3 | -0.38% | 947.9 | 1208.1 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=0 | fall | 10 | fall to fall | 186.5 | +0.79% | 345.2 | -3.45% | 416.2 | 705.6 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=0 | fall | 122.474 | fall to fall | 232.1 | +0.60% | 345.3 | -3.47% | 461.7 | 751.1 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=0 | fall | 1500 | fall to fall | 552.9 | +0.22% | 358.8 | -3.04% | 778.5 | 1061.2 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=1 | rise | 10 | fall to rise | 442.7 | -0.88% | 1114.4 | -0.52% | 759.5 | 1018.9 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=1 | rise | 122.474 | fall to rise | 479.9 | -0.79% | 1112.0 | -0.50% | 797.0 | 1056.0 | pass |
| ebufn_8 | TE_B to Z three_state_enable | A=1 | rise | 1500 | fall to rise | 938.6 | -0.14% | 1184.2 | +0.01% | 1231.3 | 1467.7 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 10 | fall to rise | 986.5 | +0.01% | 1496.8 | +0.00% | 1024.5 | 1058.0 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 10 | rise to fall | 502.2 | +0.00% | 735.8 | -0.00% | 544.0 | 573.7 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 122.474 | fall to rise | 1032.9 | -0.00% | 1496.7 | +0.00% | 1071.0 | 1104.3 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 122.474 | rise to fall | 542.8 | -0.00% | 735.8 | -0.00% | 584.6 | 614.3 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 1500 | fall to rise | 1612.0 | -0.00% | 1524.1 | +0.00% | 1650.3 | 1683.4 | pass |
| inv_1 | A to Y combinational |  | rise, fall | 1500 | rise to fall | 1044.3 | -0.00% | 885.8 | +0.00% | 1085.1 | 1114.2 | pass |
| buf_1 | A to X combinational |  | rise, fall | 10 | fall to fall | 575.1 | +0.00% | 761.6 | +0.00% | 602.0 | 621.4 | pass |
| buf_1 | A to X combinational |  | rise, fall | 10 | rise to rise | 1041.2 | +0.00% | 1519.4 | -0.00% | 1066.0 | 1087.6 | pass |
| buf_1 | A to X combinational |  | rise, fall | 122.474 | fall to fall | 617.3 | -0.00% | 761.6 | +0.00% | 644.2 | 663.6 | pass |
| buf_1 | A to X combinational |  | rise, fall | 122.474 | rise to rise | 1068.0 | +0.00% | 1519.4 | +0.00% | 1092.8 | 1114.3 | pass |
| buf_1 | A to X combinational |  | rise, fall | 1500 | fall to fall | 832.5 | -0.00% | 764.6 | +0.00% | 859.2 | 878.9 | pass |
| buf_1 | A to X combinational |  | rise, fall | 1500 | rise to rise | 1095.5 | -0.00% | 1520.5 | +0.00% | 1120.2 | 1141.8 | pass |
