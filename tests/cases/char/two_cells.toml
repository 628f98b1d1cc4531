# Two cells on the small grid of small_grid.toml

[[cell]]
name = "sky130_fd_sc_hd__clkinv_8"

[[cell]]
name = "sky130_fd_sc_hd__a21oi_2"
