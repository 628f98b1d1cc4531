# ==============================================================================
# three_state_grid.toml: two slews and two loads a three-state table
# ==============================================================================

# The loads are whole net loads, external loads of 0.005 and 0.05 pF plus the
# 0.006180889 pF that char writes as the capacitance of Z

[[table]]
cell        = "sky130_fd_sc_hd__ebufn_4"
output      = "Z"
related_pin = "A"
index_1     = [0.05, 0.2]
index_2     = [0.01118089, 0.05618089]
added_1     = 0
added_2     = 0
verdict     = "pass"
worst_ps    = 0.0
worst_pct   = 0.0
worst_ratio = 0.0

[[table]]
cell        = "sky130_fd_sc_hd__ebufn_4"
output      = "Z"
related_pin = "TE_B"
index_1     = [0.05, 0.2]
index_2     = [0.01118089, 0.05618089]
added_1     = 0
added_2     = 0
verdict     = "pass"
worst_ps    = 0.0
worst_pct   = 0.0
worst_ratio = 0.0
