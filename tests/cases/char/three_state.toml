# A three-state buffer, whose arcs are not built yet

[[cell]]
name = "sky130_fd_sc_hd__ebufn_4"
