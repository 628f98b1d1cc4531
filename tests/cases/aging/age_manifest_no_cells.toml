# manifest.toml: written by ilex-ager char

kit    = "sky130A/sky130_fd_sc_hd"
corner = "tt_1v80_25C"
