# manifest.toml of a folder that char did not write

kit    = "sky130A/sky130_fd_sc_hd"
corner = "tt_1v80_25C"
cells  = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__a21oi_2"]
