Phase load of one adl_array16 at all-ones data, on the schedule's ideal staircase
* The four phase sources and the run are generated from the schedule by python -m benches build
* (make benches). D is held at vdd, so every slice carries ones. The post script integrates each
* phase source's current over each slot and prints the phase capacitance over the rising and the
* falling half period and over each step, and the energy that the sources and VDD give a period.
.include $ROOT/build/benches/array16_load_stimulus.inc
vvdd vdd 0 {vdd}
vvss vss 0 0
vdin din 0 {vdd}
xarr din q ph1 ph2 ph3 ph4 vdd vss adl_array16
.end
