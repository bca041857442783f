* ============================================================================
* sky130.lib.spice  Two sections in the layout of the kit model library
* ============================================================================

.lib tt
.param corner_factor=1
.param mismatch_factor=1

.include continuous/parameters_fet_tt.spice

* model files
.include continuous/models_fet.spice
.include continuous/models_diodes.spice
.endl tt

* ss holds a card that the subset reader does not take
.lib ss
.param corner_factor=1
.option scale=1e-6
.include continuous/models_fet.spice
.endl ss
