* sortarc output that crosses its midpoint three times
* ============================================================================
* recross.sp  Ramp into three switching events, one output
* ============================================================================

* source
vin in 0 pulse(0 1.8 ${input_delay} ${ramp} ${ramp} 1 2)

* delayed copies of the input
r2 in late ${late_resistance}
c2 late 0 1p
r3 in later ${later_resistance}
c3 later 0 1p

* The output rises when the input passes the first level, falls at the
* second and rises again at the third, the last two taken on the delayed
* copies when those are slower than the ramp.
bevents events 0 v = 1.8 * (u(v(in) - ${first}) - u(v(${second_node}) - ${second}) + u(v(${third_node}) - ${third}))
rout events out 1k
cout out 0 10f

.end
