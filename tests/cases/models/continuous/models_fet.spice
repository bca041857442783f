* ============================================================================
* models_fet.spice  One FET subcircuit over a level 1 model
* ============================================================================
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
m1 d g s b case_nmos w={w} l={l}
.ends sky130_fd_pr__nfet_01v8

.model case_nmos nmos level=1 vto={case_nfet_vth0}
