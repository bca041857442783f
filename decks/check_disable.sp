* sortarc disable check deck ${cell} ${enable_pin} to ${output}
* ============================================================================
* check_disable.sp  Output current after the enable pin turns the driver off
* ============================================================================
${models}
.include "${netlist}"
.temp ${temp}

.option method=gear reltol=1e-4

* supply
vpwr vpwr 0 ${vdd}

* other inputs
${input_sources}

* enable pin
venable ${enable_node} 0 pulse(${start_level} ${end_level} ${input_delay} ${ramp} ${ramp} ${width} ${period})

* output held at half the supply
vhold ${output_node} 0 ${hold_level}

* cell
xdut ${ports} ${cell}

* A .meas line takes its crossing level when the deck is read, before the
* initial current exists, so the measurements run as meas commands here.
.control
tran ${step} ${stop} 0 ${step}
meas tran edge_time when v(${enable_node})=${edge_level} ${edge}=1
meas tran initial_current find i(vhold) at=0
meas tran final_current find i(vhold) at=${final_time}
let release_level = ${release_fraction} * initial_current
meas tran release_time when i(vhold)=$$&release_level ${release_direction}=last
.endc

.end
