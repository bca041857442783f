* sortarc shared ${kind} deck ${cell} ${output}
* ============================================================================
* shared_ladder.sp  Several states of one cell on RC loads, a source per input
* ============================================================================
${models}
.include "${netlist}"
.temp ${temp}

* integration, as in the arc deck
.option method=gear reltol=1e-4 trtol=0.15

* supply
vpwr vpwr 0 ${vdd}

* inputs shared by every copy, a side input's pulse staying at its level
${input_sources}

* cell copies
${copies}

* loads
${load_elements}

* initial conditions
${initial_conditions}

.end
