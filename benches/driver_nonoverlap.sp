Stepwise clock driver: the non-overlap of the extracted adl_driver's switches at their gates, on a linear load of the design load's phase capacitance
* The same drive and load as driver_crossing. The post script reads the eighteen gate nets G_<switch>,
* labelled on Metal2 in the driver's top cell, and the four phases, and prints nonoverlap_ps, the
* least time from one switch of a phase falling below its threshold to the next one rising above
* it. Each threshold is read, at this corner, from a probe device of the switch's type whose gate
* ramps from its source over the run (the probes are generated with the stimulus).
.include $ROOT/build/benches/driver_nonoverlap_stimulus.inc
vvdd vdd 0 {vdd}
xdrv c_z1 c_z2 c_z3 c_z4 c_q12 c_q14 c_q23 c_q34 c_m13 c_m24 c_t12 c_t14 c_t23 c_t34 c_v1 c_v2 c_v3 c_v4
+ ph1 ph2 ph3 ph4 vdd 0 adl_driver
.end
