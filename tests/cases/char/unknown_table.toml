# ==============================================================================
# unknown_table.toml: cells entries, a table that no cell list holds
# ==============================================================================

[[cell]]
name = "sky130_fd_sc_hd__clkinv_8"

[[cells]]
name = "sky130_fd_sc_hd__a21oi_2"
