# Three-state disable check at ss_150C_1v60

Model section ss, 1.6 V, 150 C. Made by `python -m sortarc.checks.tristate_disable --build build --corner ss_150C_1v60 ebufn_8` from `build/lib/sortarc__ss_150C_1v60.lib`. Each written disable time is read at the middle slew of its table, which must be flat along the load axis, and compared with a standalone deck of that point run by batch ngspice. In the deck the output is held at half the supply, and ngspice's own measurements time the enable pin at its input threshold and the last crossing of the output current through 10% of its initial value, with a 1 ps step. A point passes within 5% or 2 ps, whichever is larger.

The points compared are listed below.

| Cell | Arc | Table | State | Group | Slew (ps) | Written (ps) | Deck (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|
| ebufn_8 | TE_B to Z | cell_rise | A=0 | default | 426.8 | 190.17 | 190.00 | +0.1% (+0.17 ps) | pass |
| ebufn_8 | TE_B to Z | cell_fall | A=1 | default | 426.8 | 29.15 | 28.54 | +2.1% (+0.60 ps) | pass |
