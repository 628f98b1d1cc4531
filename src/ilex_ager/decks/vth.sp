* @title
* ==============================================================================
* vth.sp: gate sweeps of one pMOS for its constant-current threshold
* ==============================================================================

.lib "@models" @section
.include "@netlist"
.temp @temp

* Source and body at ground, drain below them by |Vd|
vd   drain 0 @drain
vg   gate  0 0
xdut drain gate 0 0 @subcircuit

.control
set wr_singlescale
set wr_vecnames
@body
quit
.endc
.end
