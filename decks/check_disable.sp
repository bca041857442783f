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
venable ${enable_node} 0 pulse(${enable_pulse})

* output held at half the supply
vhold ${output_node} 0 ${hold_level}

* cell
xdut ${ports} ${cell}

* A .meas line takes its crossing level when the deck is read, before the
* initial current exists, so the measurements run as meas commands here.
* Each point sets its inputs and enable edge, runs its own transient and
* prints its results after its name.
.control
${points}
.endc

.end
