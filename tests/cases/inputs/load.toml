# ==============================================================================
# load.toml: sign-off configuration of one library for the load check
# ==============================================================================

name = "ilex"
kit  = "sky130hd"

[[corner]]
name    = "tt_1v80_25C"
process = "tt"
vdd     = 1.8
temp    = 25
lib     = ["ebufn_4.lib"]

[[corner]]
name    = "tt_1v80_25C_aged"
process = "tt"
vdd     = 1.8
temp    = 25

[library]
netlist = "netlists/{cell}.sp"
