* sortarc arc deck ${cell} ${related_pin} to ${output}
* ============================================================================
* arc.sp  One arc state over its slew and load grid
* ============================================================================
${models}
.include "${netlist}"
.temp ${temp}

* With the default trtol the step control crossed a fast output edge under a
* slow input ramp too coarsely, and its slew read up to 20% high.
.option method=gear reltol=1e-4 trtol=0.15

* supply
vpwr vpwr 0 ${vdd}

* side inputs
${side_sources}

* related pin
vin ${input_node} 0 pulse(${start_level} ${end_level} ${input_delay} ${ramp} ${ramp} ${width} ${period})

* cell
xdut ${ports} ${cell}

* load
cload ${output_node} 0 ${load}

.end
