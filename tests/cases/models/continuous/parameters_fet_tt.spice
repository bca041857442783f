* ============================================================================
* parameters_fet_tt.spice  Corner parameter of the case FET
* ============================================================================
.param case_nfet_vth0=0.45
