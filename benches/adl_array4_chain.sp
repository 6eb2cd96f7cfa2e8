ADL array chain: a single 0 in a stream of 1s through the 16 stages of adl_array4 on the schedule's clock
* The phase sources, the input source and the run are generated from the schedule by
* python -m benches build (make benches), with every stage's output written by wrdata under its
* schematic name (benches/chain.py, array_probes); the post script reads those waveforms and
* prints errors, false_lift_mv, diode_drop_n_mv, diode_drop_p_mv, held_high_v and held_low_v.
.include $ROOT/build/benches/adl_array4_chain_stimulus.inc
vvdd vdd 0 {vdd}
vvss vss 0 0
xarr din q ph1 ph2 ph3 ph4 vdd vss adl_array4
.end
