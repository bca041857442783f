* ============================================================================
* models_diodes.spice  One diode subcircuit, outside the loadable subset
* ============================================================================
.subckt sky130_fd_pr__diode_pw2nd_05v5 a c area=1
d1 a c case_diode area={area}
.ends sky130_fd_pr__diode_pw2nd_05v5

.model case_diode d is=1e-14
