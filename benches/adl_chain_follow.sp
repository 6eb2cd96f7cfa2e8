ADL chain, stress case: the chain bench's data through eight stages with an input that follows PH4 for a 1
* The input stands for a P stage before stage 1 with no diode drop: for a 1 it follows PH4, for a 0
* it holds 0 V (benches/chain.py, source "follow"). The phase sources, the input source and the run
* are generated from the schedule by python -m benches build (make benches); the post script prints the
* chain bench's figures.
.include $ROOT/build/benches/adl_chain_follow_stimulus.inc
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
