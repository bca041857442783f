* sortarc ramp into rc case
* ============================================================================
* ramp_rc.sp  Ideal ramp through a resistor into a capacitor
* ============================================================================

* source
vin in 0 pulse(${start_level} ${end_level} ${input_delay} ${ramp} ${ramp} 1 2)

* network
r1 in out ${resistance}
c1 out 0 ${capacitance}

.end
