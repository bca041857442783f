* sortarc three-state disable deck ${cell} ${related_pin} to ${output}
* ============================================================================
* tristate_disable.sp  Cell current into an output held at half the supply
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

* Output held at half the supply. i(vz) is the current that the cell drives
* into the output, because the index capacitor beside the ideal source
* carries none.
vz ${output_node} 0 ${hold_level}
cload ${output_node} 0 ${load}

.end
