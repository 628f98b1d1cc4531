# ==============================================================================
# unknown_grid_table.toml: a grids file with a table of its own
# ==============================================================================

[corner]
name = "tt_1v80_25C"

[[table]]
cell        = "sky130_fd_sc_hd__clkinv_8"
output      = "Y"
related_pin = "A"
index_1     = [0.05, 0.2]
index_2     = [0.005, 0.05]
added_1     = 0
added_2     = 0
verdict     = "pass"
worst_ps    = 0.0
worst_pct   = 0.0
worst_ratio = 0.0
