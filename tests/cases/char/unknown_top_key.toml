# ==============================================================================
# unknown_top_key.toml: a corner given in the cell list
# ==============================================================================

corner = "tt_1v80_25C"

[[cell]]
name = "sky130_fd_sc_hd__clkinv_8"
