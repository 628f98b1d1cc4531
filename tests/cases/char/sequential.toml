# A flip-flop, which this release does not characterise

[[cell]]
name = "sky130_fd_sc_hd__clkinv_8"

[[cell]]
name = "sky130_fd_sc_hd__dfxtp_1"
