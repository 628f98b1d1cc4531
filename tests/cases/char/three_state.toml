# Three-state buffer on the small grid of three_state_grid.toml

[[cell]]
name = "sky130_fd_sc_hd__ebufn_4"
