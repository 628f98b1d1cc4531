# clkinv_8 listed twice

[[cell]]
name = "sky130_fd_sc_hd__clkinv_8"

[[cell]]
name = "sky130_fd_sc_hd__a21oi_2"

[[cell]]
name = "sky130_fd_sc_hd__clkinv_8"
