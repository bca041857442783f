# Three-state disable check at tt_100C_1v80

Model section tt, 1.8 V, 100 C. Made by `python -m sortarc.checks.tristate_disable --build build --corner tt_100C_1v80 ebufn_8` from `build/lib/sortarc__tt_100C_1v80.lib`. Each written disable time is read at the middle slew of its table, which must be flat along the load axis, and compared with a standalone deck of that point run by batch ngspice. In the deck the output is held at half the supply, and ngspice's own measurements time the enable pin at its input threshold and the last crossing of the output current through 10% of its initial value, with a 1 ps step. A point passes within 5% or 2 ps, whichever is larger.

The points compared are listed below.

| Cell | Arc | Table | State | Group | Slew (ps) | Written (ps) | Deck (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|
| ebufn_8 | TE_B to Z | cell_rise | A=0 | default | 282.3 | 115.24 | 115.19 | +0.0% (+0.05 ps) | pass |
| ebufn_8 | TE_B to Z | cell_fall | A=1 | default | 282.3 | 33.62 | 33.39 | +0.7% (+0.23 ps) | pass |
