* sortarc pin capacitance deck ${cell} ${pin}
* ============================================================================
* pin_cap.sp  Charge drawn by one input pin over a ramp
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

* measured pin
vpin ${pin_node} 0 pulse(${start_level} ${end_level} ${input_delay} ${ramp} ${ramp} ${width} ${period})

* cell, outputs unloaded
xdut ${ports} ${cell}

.end
