# manifest.toml: written by ilex-ager char

kit   = "sky130A/sky130_fd_sc_hd"
cells = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__a21oi_2"]
