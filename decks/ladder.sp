* sortarc ladder deck ${cell} ${related_pin} to ${output}
* ============================================================================
* ladder.sp  One arc state driving RC loads, a cell copy each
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

* related pin, shared by every copy
vin ${input_node} 0 pulse(${start_level} ${end_level} ${input_delay} ${ramp} ${ramp} ${width} ${period})

* cell copies
${copies}

* loads
${load_elements}

* initial conditions
${initial_conditions}

.end
