# nand2_1 has no table in small_grid.toml

[[cell]]
name = "sky130_fd_sc_hd__clkinv_8"

[[cell]]
name = "sky130_fd_sc_hd__nand2_1"
