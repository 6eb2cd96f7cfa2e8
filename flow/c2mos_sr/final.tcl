# the final netlist with its fill cells, which 6_final.v leaves out
write_verilog $::env(RESULTS_DIR)/6_final_cells.v
