# ==============================================================================
# unknown_key.toml: a cell entry with a key that no cell takes
# ==============================================================================

[[cell]]
name = "sky130_fd_sc_hd__clkinv_8"

[[cell]]
name = "sky130_fd_sc_hd__a21oi_2"
size = 4
