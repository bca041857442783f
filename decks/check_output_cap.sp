* sortarc output capacitance check deck ${cell} ${output}
* ============================================================================
* check_output_cap.sp  Small-signal capacitance of a floating output
* ============================================================================
${models}
.include "${netlist}"
.temp ${temp}

* supply
vpwr vpwr 0 ${vdd}

* inputs, driver off
${input_sources}

* output bias with its small-signal part
vbias ${output_node} 0 dc 0 ac 1

* cell
xdut ${ports} ${cell}

* i(vbias) flows from the output into the source, so the cell draws -i(vbias).
* Each floating state sets its inputs, sweeps the bias and prints its rows
* after its name.
.control
${states}
.endc

.end
