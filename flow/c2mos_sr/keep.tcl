# every instance and signal net dont_touch, so that no later step resizes, buffers, clones or
# removes anything; the flags are kept in the database for every step after this one
set_dont_touch [get_nets *]

# supply pins are joined before the instances are marked, because global_connect skips a
# dont_touch instance; the supply nets stay unmarked for pdn.tcl, which adds the same rules
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells *]
puts "dont_touch: [llength [get_cells *]] instances, [llength [get_nets *]] nets"
