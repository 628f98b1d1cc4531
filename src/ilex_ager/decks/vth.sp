* @title
* ==============================================================================
* vth.sp: gate sweeps of one MOSFET for its constant-current threshold
* ==============================================================================

.lib "@models" @section
.include "@netlist"
.temp @temp

* Source and body at ground, drain |Vd| below them for a pMOS and above for an nMOS
vd   drain 0 @drain
vg   gate  0 0
xdut drain gate 0 0 @subcircuit

* Temperature as ngspice applies it, read back by the operating point
btemp temperature 0 v = temper

.control
set wr_singlescale
set wr_vecnames
@body
quit
.endc
.end
