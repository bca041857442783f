# Three-state output capacitance check at ss_150C_1v60

Model section ss, 1.6 V, 150 C. Made by `python -m sortarc.checks.tristate_cap --build build --corner ss_150C_1v60 ebufn_8` from `build/lib/sortarc__ss_150C_1v60.lib` and the records `build/records/ss_150C_1v60/sky130_fd_sc_hd__ebufn_8.json`. For every input vector that leaves an output floating, batch ngspice biases the output at 13 points from 0 to 1.6 V and takes the capacitance as the imaginary part of its small-signal current over 2 pi f, at 1 MHz. The trapezoid integral over the swing, divided by the swing, is compared within 5% with the rise and fall charge capacitance of the same state in the records, and the largest integral of an output with its written `rise_capacitance`, `fall_capacitance` and `capacitance`.

The AC figures of each floating state are listed below, with the integral at 100 kHz and 10 MHz to show its frequency dependence.

| Cell | Output | State | Integral (fF) | At 100 kHz (fF) | At 10 MHz (fF) | At half supply (fF) | Half supply against integral |
|---|---|---|---|---|---|---|---|
| ebufn_8 | Z | A=0 TE_B=1 | 10.977 | 11.193 | 10.768 | 12.254 | +11.6% |
| ebufn_8 | Z | A=1 TE_B=1 | 13.705 | 13.873 | 13.530 | 14.830 | +8.2% |

The comparisons are listed below.

| Cell | Output | Source | Attribute | AC state | Written (fF) | AC (fF) | Error | Result |
|---|---|---|---|---|---|---|---|---|
| ebufn_8 | Z | records | rise_capacitance | A=0 TE_B=1 | 10.311 | 10.977 | -6.1% | miss |
| ebufn_8 | Z | records | fall_capacitance | A=0 TE_B=1 | 11.188 | 10.977 | +1.9% | pass |
| ebufn_8 | Z | records | rise_capacitance | A=1 TE_B=1 | 13.754 | 13.705 | +0.4% | pass |
| ebufn_8 | Z | records | fall_capacitance | A=1 TE_B=1 | 12.642 | 13.705 | -7.8% | miss |
| ebufn_8 | Z | Liberty | rise_capacitance | A=1 TE_B=1 | 13.754 | 13.705 | +0.4% | pass |
| ebufn_8 | Z | Liberty | fall_capacitance | A=1 TE_B=1 | 12.642 | 13.705 | -7.8% | miss |
| ebufn_8 | Z | Liberty | capacitance | A=1 TE_B=1 | 13.198 | 13.705 | -3.7% | pass |
