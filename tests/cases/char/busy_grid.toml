# ==============================================================================
# busy_grid.toml: a large clkinv_8 grid that keeps its deck busy
# ==============================================================================

# 21 x 21 points, so the arc deck runs for a minute or more and a stop lands while it runs

[[table]]
cell        = "sky130_fd_sc_hd__clkinv_8"
output      = "Y"
related_pin = "A"
index_1     = [0.01, 0.015, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08, 0.1, 0.12, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5]
index_2     = [0.0005, 0.00075, 0.001, 0.0015, 0.002, 0.003, 0.004, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.03, 0.04, 0.05, 0.06, 0.075, 0.09, 0.1, 0.11, 0.128]
added_1     = 0
added_2     = 0
verdict     = "pass"
worst_ps    = 0.0
worst_pct   = 0.0
worst_ratio = 0.0
