# Five-wire bus study

The study repeats the RC and RLC switching-pattern search of RLC Coupling-Aware Simulation and On-Chip Bus Encoding for Delay Reduction, Sections II to IV, on five met5 wires with the kit's own layer values. Made by `make study-bus`. Every delay is that of the centre wire w3, from its source at 50% to the last crossing of 50% at its far end in the direction of its edge, because the RLC far end can ring back through 50%. Two delays within 0.5% of the greater are a tie.

This is the whole study, which `make lib` runs. CI runs its base scope alone through `make sample`, the ten representatives under both models at the base point, from decks that are also the first two of this study.

## 1. Wires

Five signal wires w1 to w5 (left to right) lie between a power wire p on the left and a ground wire g on the right, as in Section II of the reference. The geometry is listed below.

| Item | Value |
|---|---|
| Signal wires | 5, 2000 um long, 0.8 um wide, 2 um thick, 2 um pitch (1.2 um spacing) |
| Power and ground wires | 2 um wide, centres 6.5 um either side of w3 (1.1 um edge gap to w1 and w5) |
| Capacitive ground | substrate, 5.3711 um below the wires |
| Ladder | 20 pi segments per conductor |
| Receivers | 10 fF to ground at each far end |

## 2. Layer values

The kit values are read at run time, and the others are derived from them as listed below.

| Quantity | Value | Source |
|---|---|---|
| met5 sheet resistance | 0.0285 ohm/sq | `rm5` in the kit's `libs.tech/ngspice/r+c/res_typical__cap_typical.spice` |
| met5 thickness, height | 1.26 um, 5.3711 um | `height allm5` in the kit's `libs.tech/magic/sky130A.tech` |
| met5 area, perimeter capacitance | 6.32 aF/um2, 38.85 aF/um | first `defaultareacap` and `defaultperimeter` lines of `allm5 metal5` in the same file |
| Sheet resistance at the study thickness | 0.017955 ohm/sq | rm5 x 1.26 um / 2 um |
| Relative permittivity | 3.8338 | area capacitance x height / e0 |
| Signal wire resistance | 22.4438 mohm/um | sheet / width |
| Power and ground resistance | 8.9775 mohm/um | sheet / width |
| Signal ground capacitance C1 | 82.14 aF/um | Sakurai |
| Power and ground capacitance C1 | 90.87 aF/um | Sakurai |
| Signal coupling C21 | 65.08 aF/um | Sakurai, S = 1.2 um |
| Coupling of w1 and w5 to the rails | 73.12 aF/um | Sakurai, S = 1.1 um |
| Isolated signal wire, kit terms | 82.76 aF/um | area x width + 2 x perimeter |

Capacitance follows T. Sakurai, "Closed-Form Expressions for Interconnection Delay, Coupling, and Crosstalk in VLSI's" (IEEE Trans. Electron Devices, 1993): C1/e = 1.15 (W/H) + 2.80 (T/H)^0.222 and C21/e = [0.03 (W/H) + 0.83 (T/H) - 0.07 (T/H)^0.222] (S/H)^-1.34. Here W/H is 0.149 and S/H is 0.223 (0.205 at the rail gap), below the stated range of the formulas (W/H from 0.3 and S/H from 0.5), so both are used outside it. The coupling to the rails is taken at the signal width. As a second figure, the kit's Magic area and perimeter terms give an isolated signal wire 82.76 aF/um, against 82.14 aF/um for C1 (-0.7%).

Partial self inductance is that of a straight bar of rectangular section, Lp = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l], and partial mutual inductance that of two equal parallel filaments at centre distance d, M = (mu0 l / 2 pi) [ln(l/d + sqrt(1 + (l/d)^2)) - sqrt(1 + (d/l)^2) + d/l], from A. E. Ruehli, "Inductance Calculations in a Complex Integrated Circuit Environment" (IBM J. Res. Develop., 1972) and F. W. Grover, "Inductance Calculations: Working Formulas and Tables". The sections are not given, because neither document is on this machine. The matrix over the whole length is listed below in nH, and it is positive definite.

|  | p | w1 | w2 | w3 | w4 | w5 | g |
|---|---|---|---|---|---|---|---|
| p | 2.9633 | 2.5516 | 2.3169 | 2.1702 | 2.0633 | 1.9792 | 1.8942 |
| w1 | 2.5516 | 3.1059 | 2.6408 | 2.3639 | 2.2021 | 2.0874 | 1.9792 |
| w2 | 2.3169 | 2.6408 | 3.1059 | 2.6408 | 2.3639 | 2.2021 | 2.0633 |
| w3 | 2.1702 | 2.3639 | 2.6408 | 3.1059 | 2.6408 | 2.3639 | 2.1702 |
| w4 | 2.0633 | 2.2021 | 2.3639 | 2.6408 | 3.1059 | 2.6408 | 2.3169 |
| w5 | 1.9792 | 2.0874 | 2.2021 | 2.3639 | 2.6408 | 3.1059 | 2.5516 |
| g | 1.8942 | 1.9792 | 2.0633 | 2.1702 | 2.3169 | 2.5516 | 2.9633 |

## 3. Drivers and models

Each signal wire is driven by an ideal ramp of 100 ps (0 to 100%, 0 to 1 V) behind a source resistance. The reference gives no driver size, so the source resistance is sqrt(L/C) of one signal wire, with L = Lp per micrometre (1.5529 pH/um) and C = C1 + 2 C21 (212.30 aF/um): 85.53 ohm, the same in both models.

Every conductor, the power and ground wires included, is a chain of pi segments. The RC model has series resistance, ground capacitance and coupling capacitance between neighbours, half of each segment's at each of its ends. The RLC model adds the segment's share of Lp in series and a K element between the inductors of one segment index for every pair of conductors (K = M / sqrt(Lp_i Lp_j)). The power and ground wires are tied to ground at both ends, so they carry the induced return current. The circuit is linear, so a falling pattern is the mirror of the rising one.

## 4. Delays of the 32 patterns

A pattern gives the edge of each wire from w1 to w5 (↑ rising, ↓ falling, 0 quiet). Inverting every wire (the rise-fall mirror) and reversing the order (the left-right mirror) leave the centre delay unchanged, which leaves ten classes of the 32 patterns. Each class is named by its representative, the member with the centre rising that the reduced set runs. The delays at the base source resistance are listed below.

| Pattern | Class | RC delay (ps) | RLC delay (ps) | RLC far-end overshoot (%) |
|---|---|---|---|---|
| ↑↑↓↑↑ | ↓↓↑↓↓ | 64.23 | 62.97 | 0.00 |
| ↓↓↑↓↓ | ↓↓↑↓↓ | 64.23 | 62.97 | 0.00 |
| ↑↑↓↑↓ | ↓↓↑↓↑ | 62.00 | 62.08 | 0.00 |
| ↑↓↑↓↓ | ↓↓↑↓↑ | 62.00 | 62.08 | 0.00 |
| ↓↑↓↑↑ | ↓↓↑↓↑ | 62.00 | 62.08 | 0.00 |
| ↓↓↑↓↑ | ↓↓↑↓↑ | 62.00 | 62.08 | 0.00 |
| ↑↓↑↓↑ | ↑↓↑↓↑ | 59.49 | 61.29 | 0.09 |
| ↓↑↓↑↓ | ↑↓↑↓↑ | 59.49 | 61.29 | 0.09 |
| ↑↑↓↓↑ | ↓↓↑↑↓ | 41.16 | 40.07 | 0.00 |
| ↑↓↓↑↑ | ↓↓↑↑↓ | 41.16 | 40.07 | 0.00 |
| ↓↑↑↓↓ | ↓↓↑↑↓ | 41.16 | 40.07 | 0.00 |
| ↓↓↑↑↓ | ↓↓↑↑↓ | 41.16 | 40.07 | 0.00 |
| ↑↓↑↑↓ | ↓↑↑↓↑ | 38.58 | 40.55 | 0.05 |
| ↑↓↓↑↓ | ↓↑↑↓↑ | 38.58 | 40.55 | 0.05 |
| ↓↑↑↓↑ | ↓↑↑↓↑ | 38.58 | 40.55 | 0.05 |
| ↓↑↓↓↑ | ↓↑↑↓↑ | 38.58 | 40.55 | 0.05 |
| ↑↑↑↓↓ | ↓↓↑↑↑ | 38.58 | 40.55 | 0.05 |
| ↑↑↓↓↓ | ↓↓↑↑↑ | 38.58 | 40.55 | 0.05 |
| ↓↓↑↑↑ | ↓↓↑↑↑ | 38.58 | 40.55 | 0.05 |
| ↓↓↓↑↑ | ↓↓↑↑↑ | 38.58 | 40.55 | 0.05 |
| ↑↑↑↓↑ | ↑↓↑↑↑ | 35.94 | 40.97 | 0.30 |
| ↑↓↑↑↑ | ↑↓↑↑↑ | 35.94 | 40.97 | 0.30 |
| ↓↑↓↓↓ | ↑↓↑↑↑ | 35.94 | 40.97 | 0.30 |
| ↓↓↓↑↓ | ↑↓↑↑↑ | 35.94 | 40.97 | 0.30 |
| ↑↓↓↓↑ | ↓↑↑↑↓ | 23.46 | 25.74 | 4.73 |
| ↓↑↑↑↓ | ↓↑↑↑↓ | 23.46 | 25.74 | 4.73 |
| ↑↑↑↑↓ | ↓↑↑↑↑ | 21.21 | 26.60 | 5.14 |
| ↑↓↓↓↓ | ↓↑↑↑↑ | 21.21 | 26.60 | 5.14 |
| ↓↑↑↑↑ | ↓↑↑↑↑ | 21.21 | 26.60 | 5.14 |
| ↓↓↓↓↑ | ↓↑↑↑↑ | 21.21 | 26.60 | 5.14 |
| ↑↑↑↑↑ | ↑↑↑↑↑ | 18.99 | 27.41 | 5.56 |
| ↓↓↓↓↓ | ↑↑↑↑↑ | 18.99 | 27.41 | 5.56 |

The greatest spread of delays within one class is 0.000% (RC) and 0.000% (RLC).

## 5. Worst class and criteria

The worst class of each model, over the 32 patterns and over the ten representatives alone, is listed below. A class within 0.5% of the worst is tied with it and is listed after it.

| Model | Set | Slowest pattern | Worst class and ties | Delay (ps) |
|---|---|---|---|---|
| RC | 32 patterns | ↓↓↑↓↓ | ↓↓↑↓↓ | 64.23 |
| RC | ten representatives | ↓↓↑↓↓ | ↓↓↑↓↓ | 64.23 |
| RLC | 32 patterns | ↓↓↑↓↓ | ↓↓↑↓↓ | 62.97 |
| RLC | ten representatives | ↓↓↑↓↓ | ↓↓↑↓↓ | 62.97 |

The criteria of the study and their results are listed below. A missed criterion must stand on `signoff/pending` as a `miss:study:bus-rc-rlc:ITEM` row with its reason, and a row whose criterion passes must go. The two base items are also judged by the base scope of `make sample`.

| Item | Rule | Result | Verdict |
|---|---|---|---|
| base-rc-worst | among the ten representatives, both neighbours of the centre wire switch against it | pass | pass |
| base-rlc-worst | among the ten representatives, every wire switches in one direction | miss | miss, listed (ffrff is the worst representative at 62.97 ps under RLC as under RC (64.23 ps), and rrrrr gives 27.41 ps, 8th of the ten) |
| rc-worst | both neighbours of the centre wire switch against it | pass | pass |
| rlc-worst | every wire switches in one direction | miss | miss, listed (ffrff is worst at 62.97 ps under RLC as under RC (64.23 ps), and rrrrr gives 27.41 ps; the three classes with both neighbours against the centre lie within 3.1% of their RC delays, and rrrrr ranks 9th to 11th of 11 at every step of both sweeps) |
| reduced-rc | the worst of the ten representatives is the worst class or ties with it | pass | pass |
| reduced-rlc | the worst of the ten representatives is the worst class or ties with it | pass | pass |

## 6. Quiet neighbours

Table I of the reference adds patterns with quiet wires, but its body is missing from the copy, so every pattern with the centre rising and each other wire rising, falling or quiet, with at least one quiet, is run (65 patterns). The worst of them is 0↓↑↓↓ under RC (63.15 ps) and 0↓↑↓↓ under RLC (62.52 ps). Their delays are listed below.

| Pattern | RC delay (ps) | RLC delay (ps) | RLC far-end overshoot (%) |
|---|---|---|---|
| ↓↓↑↓0 | 63.15 | 62.52 | 0.00 |
| 0↓↑↓↓ | 63.15 | 62.52 | 0.00 |
| 0↓↑↓0 | 62.00 | 62.08 | 0.00 |
| ↑↓↑↓0 | 60.78 | 61.68 | 0.03 |
| 0↓↑↓↑ | 60.78 | 61.68 | 0.03 |
| ↓↓↑0↓ | 52.10 | 50.19 | 0.00 |
| ↓0↑↓↓ | 52.10 | 50.19 | 0.00 |
| ↓↓↑00 | 50.81 | 50.13 | 0.00 |
| 00↑↓↓ | 50.81 | 50.13 | 0.00 |
| ↓0↑↓0 | 50.81 | 50.13 | 0.00 |
| 0↓↑0↓ | 50.81 | 50.13 | 0.00 |
| ↓↓↑0↑ | 49.49 | 50.08 | 0.00 |
| ↑0↑↓↓ | 49.49 | 50.08 | 0.00 |
| ↑↓↑0↓ | 49.49 | 50.08 | 0.00 |
| ↓0↑↓↑ | 49.49 | 50.08 | 0.00 |
| 00↑↓0 | 49.49 | 50.08 | 0.00 |
| 0↓↑00 | 49.49 | 50.08 | 0.00 |
| 00↑↓↑ | 48.16 | 50.02 | 0.07 |
| ↑↓↑00 | 48.16 | 50.02 | 0.07 |
| 0↓↑0↑ | 48.16 | 50.02 | 0.07 |
| ↑0↑↓0 | 48.16 | 50.02 | 0.07 |
| ↑↓↑0↑ | 46.80 | 49.97 | 0.16 |
| ↑0↑↓↑ | 46.80 | 49.97 | 0.16 |
| ↓0↑0↓ | 41.16 | 40.07 | 0.00 |
| 0↓↑↑↓ | 39.88 | 40.31 | 0.00 |
| ↓↑↑↓0 | 39.88 | 40.31 | 0.00 |
| ↓↓↑↑0 | 39.88 | 40.32 | 0.00 |
| 0↑↑↓↓ | 39.88 | 40.32 | 0.00 |
| ↓0↑00 | 39.88 | 40.31 | 0.00 |
| 00↑0↓ | 39.88 | 40.31 | 0.00 |
| ↑0↑0↓ | 38.58 | 40.55 | 0.05 |
| ↓0↑0↑ | 38.58 | 40.55 | 0.05 |
| 00↑00 | 38.58 | 40.55 | 0.05 |
| 0↓↑↑0 | 38.58 | 40.55 | 0.05 |
| 0↑↑↓0 | 38.58 | 40.55 | 0.05 |
| 0↓↑↑↑ | 37.26 | 40.76 | 0.16 |
| ↑↑↑↓0 | 37.26 | 40.76 | 0.16 |
| 00↑0↑ | 37.26 | 40.76 | 0.16 |
| ↑0↑00 | 37.26 | 40.76 | 0.16 |
| 0↑↑↓↑ | 37.26 | 40.76 | 0.16 |
| ↑↓↑↑0 | 37.26 | 40.76 | 0.16 |
| ↑0↑0↑ | 35.94 | 40.97 | 0.30 |
| ↓0↑↑↓ | 31.62 | 32.09 | 0.63 |
| ↓↑↑0↓ | 31.62 | 32.09 | 0.63 |
| ↓0↑↑0 | 30.39 | 32.47 | 0.71 |
| 0↑↑0↓ | 30.39 | 32.47 | 0.71 |
| ↓↑↑00 | 30.39 | 32.47 | 0.71 |
| 00↑↑↓ | 30.39 | 32.47 | 0.71 |
| ↓↑↑0↑ | 29.16 | 32.84 | 0.78 |
| ↑0↑↑↓ | 29.16 | 32.84 | 0.78 |
| 00↑↑0 | 29.16 | 32.84 | 0.78 |
| 0↑↑00 | 29.16 | 32.84 | 0.78 |
| ↓0↑↑↑ | 29.16 | 32.84 | 0.78 |
| ↑↑↑0↓ | 29.16 | 32.84 | 0.78 |
| 00↑↑↑ | 27.93 | 33.20 | 0.86 |
| ↑↑↑00 | 27.93 | 33.20 | 0.86 |
| ↑0↑↑0 | 27.93 | 33.20 | 0.85 |
| 0↑↑0↑ | 27.93 | 33.20 | 0.85 |
| ↑0↑↑↑ | 26.70 | 33.55 | 0.93 |
| ↑↑↑0↑ | 26.70 | 33.55 | 0.93 |
| ↓↑↑↑0 | 22.34 | 26.18 | 4.93 |
| 0↑↑↑↓ | 22.34 | 26.18 | 4.93 |
| 0↑↑↑0 | 21.21 | 26.61 | 5.14 |
| 0↑↑↑↑ | 20.10 | 27.01 | 5.35 |
| ↑↑↑↑0 | 20.10 | 27.01 | 5.35 |

## 7. Source resistance

The 32 patterns were also run at half and at twice the source resistance. The worst class of each is listed below.

| Factor | Source resistance (ohm) | Model | Slowest pattern | Worst class and ties | Delay (ps) |
|---|---|---|---|---|---|
| 0.5 | 42.76 | RC | ↑↑↓↑↑ | ↓↓↑↓↓ | 42.45 |
| 0.5 | 42.76 | RLC | ↑↓↑↓↑ | ↑↓↑↓↑ | 42.93 |
| 2 | 171.06 | RC | ↓↓↑↓↓ | ↓↓↑↓↓ | 108.08 |
| 2 | 171.06 | RLC | ↓↓↑↓↓ | ↓↓↑↓↓ | 108.53 |

## 8. Capacitance sweep

As in Fig. 3 of the reference, the ground and coupling capacitance of every conductor are scaled together under the RLC model, with the drivers and receivers unchanged, and the ten representatives and 00↑00 are run at each step. Delays are also given as a percentage of that of 00↑00, as the figure gives them. The worst class at each step is listed below.

| Capacitance factor | Worst class and ties | Delay (ps) | Worst (% of 00↑00) | ↑↑↑↑↑ (% of 00↑00) | ↑↓↑↓↑ (% of 00↑00) | 00↑00 (ps) |
|---|---|---|---|---|---|---|
| 1 | ↓↓↑↓↓ | 62.97 | 155.3 | 67.6 | 151.2 | 40.55 |
| 2 | ↓↓↑↓↓ | 127.58 | 188.7 | 71.1 | 165.2 | 67.61 |
| 3 | ↓↓↑↓↓ | 186.53 | 194.5 | 67.4 | 168.1 | 95.90 |
| 4 | ↓↓↑↓↓ | 240.37 | 191.7 | 63.2 | 170.4 | 125.37 |
| 5 | ↓↓↑↓↓ | 290.03 | 189.9 | 64.3 | 175.7 | 152.70 |
| 6 | ↓↓↑↓↓ | 341.19 | 191.2 | 66.4 | 181.1 | 178.44 |
| 7 | ↓↓↑↓↓ | 414.59 | 203.2 | 67.4 | 184.3 | 204.07 |
| 8 | ↓↓↑↓↓ | 494.58 | 214.0 | 67.0 | 184.4 | 231.11 |
| 9 | ↓↓↑↓↓ | 554.21 | 214.9 | 66.1 | 184.2 | 257.88 |
| 10 | ↓↓↑↓↓ | 605.76 | 213.2 | 65.2 | 184.5 | 284.14 |

## 9. Rise-time sweep

As in Fig. 4 of the reference, the rise time of every driver is stepped under the RLC model at the base capacitance. The worst class at each step is listed below.

| Rise time (ps) | Worst class and ties | Delay (ps) | Worst (% of 00↑00) | ↑↑↑↑↑ (% of 00↑00) | ↑↓↑↓↑ (% of 00↑00) | 00↑00 (ps) |
|---|---|---|---|---|---|---|
| 100 | ↓↓↑↓↓ | 62.97 | 155.3 | 67.6 | 151.2 | 40.55 |
| 200 | ↑↓↑↓↑ | 70.17 | 158.3 | 44.6 | 158.3 | 44.34 |
| 300 | ↑↓↑↓↑ | 73.41 | 160.0 | 49.3 | 160.0 | 45.89 |
| 400 | ↑↓↑↓↑ | 74.74 | 159.1 | 45.0 | 159.1 | 46.98 |
| 500 | ↑↓↑↓↑ | 75.38 | 160.1 | 43.6 | 160.1 | 47.09 |
| 600 | ↑↓↑↓↑ | 75.57 | 160.2 | 44.3 | 160.2 | 47.18 |

## 10. Simulation

Each of the 26 decks runs ngspice with a 2 ps print step, which also bounds the internal step, under the tightened error bounds of the deck. A window is lengthened by doubling until every far end rests within 1% of its final level. Each deck reruns its first pattern with the step halved, and its delay must move by less than 0.1%. The largest move was 0.0313%.
