* sortarc shared ${kind} deck ${cell} ${output}
* ============================================================================
* shared_arc.sp  Several states of one cell output, a source per input
* ============================================================================
${models}
.include "${netlist}"
.temp ${temp}

* integration, as in the arc deck
.option method=gear reltol=1e-4 trtol=0.15

* supply
vpwr vpwr 0 ${vdd}

* inputs, a side input's pulse staying at its level
${input_sources}

* cell
xdut ${ports} ${cell}

* load
cload ${output_node} 0 ${load}

* initial conditions
${initial_conditions}

.end
