# One cell of two_cells.toml, for a second run into the same folder

[[cell]]
name = "sky130_fd_sc_hd__clkinv_8"
