# Three-state disable check at ss_125C_1v60

Model section ss, 1.6 V, 125 C. Made by `python -m sortarc.checks.tristate_disable --build build --corner ss_125C_1v60 ebufn_8` from `build/lib/sortarc__ss_125C_1v60.lib`. Each written disable time is read at the middle slew of its table, which must be flat along the load axis, and compared with a standalone deck of that point run by batch ngspice. In the deck the output is held at half the supply, and ngspice's own measurements time the enable pin at its input threshold and the last crossing of the output current through 10% of its initial value, with a 1 ps step. A point passes within 5% or 2 ps, whichever is larger.

The points compared are listed below.

| Cell | Arc | Table | State | Group | Slew (ps) | Written (ps) | Deck (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|
| ebufn_8 | TE_B to Z | cell_rise | A=0 | default | 426.8 | 190.22 | 189.47 | +0.4% (+0.75 ps) | pass |
| ebufn_8 | TE_B to Z | cell_fall | A=1 | default | 426.8 | 12.69 | 12.36 | +2.7% (+0.33 ps) | pass |
