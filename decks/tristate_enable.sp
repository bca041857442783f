* sortarc three-state enable deck ${cell} ${related_pin} to ${output}
* ============================================================================
* tristate_enable.sp  Output enabled from the rail opposite its driven level
* ============================================================================
${models}
.include "${netlist}"
.temp ${temp}

* integration, as in the arc deck
.option method=gear reltol=1e-4 trtol=0.15

* supply
vpwr vpwr 0 ${vdd}

* side inputs
${side_sources}

* enable pin
vin ${input_node} 0 pulse(${start_level} ${end_level} ${input_delay} ${ramp} ${ramp} ${width} ${period})

* cell
xdut ${ports} ${cell}

* load
cload ${output_node} 0 ${load}

* The output floats while the cell is disabled, so the operating point would
* leave it wherever leakage puts it. The initial condition holds it at the
* rail opposite its driven level until the transient starts.
.ic v(${output_node})=${initial_level}

.end
