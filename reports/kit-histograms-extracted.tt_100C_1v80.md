# Table error against the kit at tt_100C_1v80

Made by `sortarc histogram` from the reference table of `signoff run signoff/sortarc-extracted.toml, in the .ci/run of commit 02d4107`. The error of each delay and slew entry is (sortarc - kit) / kit. The `when` tables are scored against the kit's unconditioned tables, so faster states add error there.

The medians of the absolute error are listed below.

| Tables | Entries | Median (%) |
|---|---|---|
| all | 9880 | 5.55 |
| default arcs only | 4368 | 5.25 |

The histogram below counts entries per bin of signed error.

| Error | all | default arcs only | Share of all |
|---|---|---|---|
| below -50% | 9 | 0 |  |
| -50 to -40% | 11 | 0 |  |
| -40 to -30% | 33 | 0 |  |
| -30 to -20% | 110 | 6 | # |
| -20 to -10% | 1560 | 696 | ######## |
| -10 to -5% | 1708 | 776 | ######### |
| -5 to 0% | 2367 | 1106 | ############ |
| 0 to 5% | 2079 | 989 | ########### |
| 5 to 10% | 1482 | 687 | ######## |
| 10 to 20% | 297 | 88 | ## |
| 20 to 30% | 118 | 15 | # |
| 30 to 40% | 64 | 5 |  |
| 40 to 50% | 17 | 0 |  |
| 50% and above | 25 | 0 |  |

The medians per cell are listed below.

| Cell | Entries | Median all (%) | Median default (%) |
|---|---|---|---|
| sky130_fd_sc_hd__mux2i_1 | 5512 | 5.29 | 4.80 |
| sky130_fd_sc_hd__xnor2_2 | 4368 | 5.90 | 5.90 |

The medians per timing type are listed below.

| Timing type | Entries | Median all (%) |
|---|---|---|
| combinational | 9880 | 5.55 |
