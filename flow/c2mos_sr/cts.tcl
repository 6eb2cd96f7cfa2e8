# the gdrv cells are the clock tree; skipping the root net keeps CTS off every net below it
set_cts_config -skip_nets [get_nets CLK]
