# Three-state output capacitance check at tt_100C_1v80

Model section tt, 1.8 V, 100 C. Made by `python -m sortarc.checks.tristate_cap --build build --corner tt_100C_1v80 ebufn_8` from `build/lib/sortarc__tt_100C_1v80.lib` and the records `build/records/tt_100C_1v80/sky130_fd_sc_hd__ebufn_8.json`. For every input vector that leaves an output floating, batch ngspice biases the output at 13 points from 0 to 1.8 V and takes the capacitance as the imaginary part of its small-signal current over 2 pi f, at 1 MHz. The trapezoid integral over the swing, divided by the swing, is compared within 5% with the rise and fall charge capacitance of the same state in the records, and the largest integral of an output with its written `rise_capacitance`, `fall_capacitance` and `capacitance`.

The AC figures of each floating state are listed below, with the integral at 100 kHz and 10 MHz to show its frequency dependence.

| Cell | Output | State | Integral (fF) | At 100 kHz (fF) | At 10 MHz (fF) | At half supply (fF) | Half supply against integral |
|---|---|---|---|---|---|---|---|
| ebufn_8 | Z | A=0 TE_B=1 | 10.866 | 11.018 | 10.664 | 12.519 | +15.2% |
| ebufn_8 | Z | A=1 TE_B=1 | 13.491 | 13.603 | 13.334 | 15.606 | +15.7% |

The comparisons are listed below.

| Cell | Output | Source | Attribute | AC state | Written (fF) | AC (fF) | Error | Result |
|---|---|---|---|---|---|---|---|---|
| ebufn_8 | Z | records | rise_capacitance | A=0 TE_B=1 | 10.332 | 10.866 | -4.9% | pass |
| ebufn_8 | Z | records | fall_capacitance | A=0 TE_B=1 | 11.042 | 10.866 | +1.6% | pass |
| ebufn_8 | Z | records | rise_capacitance | A=1 TE_B=1 | 13.680 | 13.491 | +1.4% | pass |
| ebufn_8 | Z | records | fall_capacitance | A=1 TE_B=1 | 12.786 | 13.491 | -5.2% | miss |
| ebufn_8 | Z | Liberty | rise_capacitance | A=1 TE_B=1 | 13.680 | 13.491 | +1.4% | pass |
| ebufn_8 | Z | Liberty | fall_capacitance | A=1 TE_B=1 | 12.786 | 13.491 | -5.2% | miss |
| ebufn_8 | Z | Liberty | capacitance | A=1 TE_B=1 | 13.233 | 13.491 | -1.9% | pass |
