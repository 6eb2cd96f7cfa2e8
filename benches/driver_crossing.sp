Stepwise clock driver: the meeting levels of the extracted adl_driver on a linear load of the design load's phase capacitance
* The eighteen control pulses, the load capacitors and the run are generated from the schedule by
* python -m benches build (make benches); the post script reads the four phases and prints
* crossing_error_mv, the worst meeting level's distance from vdd/4, vdd/2 or 3vdd/4, with the worst
* of each level and rail_error_mv.
.include $ROOT/build/benches/driver_crossing_stimulus.inc
vvdd vdd 0 {vdd}
xdrv c_z1 c_z2 c_z3 c_z4 c_q12 c_q14 c_q23 c_q34 c_m13 c_m24 c_t12 c_t14 c_t23 c_t34 c_v1 c_v2 c_v3 c_v4
+ ph1 ph2 ph3 ph4 vdd 0 adl_driver
.end
