Stepwise clock driver, negative case: the meeting levels with 4/0.5 um Vdd/2 shunts in place of the drawn ones
* The same bench as driver_crossing, with the controls of M13 and M24 held so that the drawn shunts
* stay open, and a 4/0.5 um NMOS joining PH1 to PH3 and PH2 to PH4 in their place, its gate
* driven straight from a pulse at the shunt's times. The long channel's charge, released as the
* shunt opens, moves the Vdd/2 meeting level (DR10), so crossing_error_mv must exceed 60 mV.
.include $ROOT/build/benches/driver_crossing_long_stimulus.inc
vvdd vdd 0 {vdd}
xdrv c_z1 c_z2 c_z3 c_z4 c_q12 c_q14 c_q23 c_q34 c_m13 c_m24 c_t12 c_t14 c_t23 c_t34 c_v1 c_v2 c_v3 c_v4
+ ph1 ph2 ph3 ph4 vdd 0 adl_driver
xlong13 ph1 g_m13 ph3 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xlong24 ph2 g_m24 ph4 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
.end
