* sortarc three-state output capacitance deck ${cell} ${pin}
* ============================================================================
* tristate_cap.sp  Charge drawn by a disabled output over a ramp
* ============================================================================
${models}
.include "${netlist}"
.temp ${temp}

* integration, as in the arc deck
.option method=gear reltol=1e-4 trtol=0.15

* supply
vpwr vpwr 0 ${vdd}

* inputs, output disabled
${side_sources}

* ramp on the output
vz ${pin_node} 0 pulse(${start_level} ${end_level} ${input_delay} ${ramp} ${ramp} ${width} ${period})

* cell
xdut ${ports} ${cell}

.end
