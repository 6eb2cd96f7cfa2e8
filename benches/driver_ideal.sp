Ideal stepwise charging: a load charged and discharged in 1, 2, 4 and 8 steps through ideal switches to tank capacitors
* The switches, their controls, the loads, the tanks and each circuit's own supply are generated
* from the bench description by benches.stepwise. Every N is built twice, with its tanks preset to
* k vdd / N and with its tanks at 0 V. The post script reads the waveforms that the run writes and
* prints error_pct_n1 to error_pct_n8, cold_error_pct_n2 to cold_error_pct_n8 and the dissipation
* of each judged period in fJ.
.include $ROOT/build/benches/driver_ideal_stimulus.inc
.end
