ADL register: the extracted adl_array16 clocked by the extracted adl_driver at the design load, a single 0 in a stream of 1s
* The eighteen control pulses, the input and the run are generated from the schedule by
* python -m benches build (make benches), with the number of further arrays as the parameter
* further. D comes from the kit's sg13g2_inv_1 on a supply of its own (vvddin), fed the inverted
* data by an ideal source. The observed array xarr and the further arrays xmore, one instance with
* m = further, take the same data. Each phase reaches the arrays through an ammeter (vam_ph1 to
* vam_ph4). xself is a second driver with every switch open, whose phases the ideal staircase
* drives, to measure the driver's own phase capacitance. The arrays' VDD is a source of its own
* (vvdda), and the generated control block integrates VDD's and the control sources' power over the
* judged periods into register_whole.txt. The post script prints errors, false_lift_mv,
* register_levels_mv, the energies with their parts, activity and swing.
.include $ROOT/build/benches/register_stimulus.inc
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vvdds vdds 0 {vdd}
xdrv c_z1 c_z2 c_z3 c_z4 c_q12 c_q14 c_q23 c_q34 c_m13 c_m24 c_t12 c_t14 c_t23 c_t34 c_v1 c_v2 c_v3 c_v4
+ ph1 ph2 ph3 ph4 vdd 0 adl_driver
vam_ph1 ph1 load_ph1 0
vam_ph2 ph2 load_ph2 0
vam_ph3 ph3 load_ph3 0
vam_ph4 ph4 load_ph4 0
xarr din q load_ph1 load_ph2 load_ph3 load_ph4 vdda 0 adl_array16
xmore din q_more load_ph1 load_ph2 load_ph3 load_ph4 vdda 0 adl_array16 m={further}
xself self_c_z1 self_c_z2 self_c_z3 self_c_z4 self_c_q12 self_c_q14 self_c_q23 self_c_q34 self_c_m13
+ self_c_m24 self_c_t12 self_c_t14 self_c_t23 self_c_t34 self_c_v1 self_c_v2 self_c_v3 self_c_v4
+ self_ph1 self_ph2 self_ph3 self_ph4 vdds 0 adl_driver
.end
