ADL chain: a single 0 in a stream of 1s, then a pseudo-random pattern, through eight stages, N P N P N P N P, on the schedule's clock
* The phase sources, the input source (static CMOS logic: Vdd or 0 V held over each data item's
* window) and the run are generated from the schedule by python -m benches build (make benches); the
* post script reads the waveforms that the run writes and prints errors, false_lift_mv,
* diode_drop_n_mv, diode_drop_p_mv, held_high_v, held_low_v, input_high_v and input_low_v.
.include $ROOT/build/benches/adl_chain_stimulus.inc
vvdd vdd 0 {vdd}
vvss vss 0 0
x1 din y1 ph1 vdd vss adl_invn
x2 y1 y2 ph2 vdd vss adl_invp
x3 y2 y3 ph3 vdd vss adl_invn
x4 y3 y4 ph4 vdd vss adl_invp
x5 y4 y5 ph1 vdd vss adl_invn
x6 y5 y6 ph2 vdd vss adl_invp
x7 y6 y7 ph3 vdd vss adl_invn
x8 y7 y8 ph4 vdd vss adl_invp
.end
