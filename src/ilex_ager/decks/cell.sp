* @title
* ==============================================================================
* cell.sp: function check and input pin capacitance of one cell
* ==============================================================================

.lib "@models" @section
.include "@netlist"
.temp @temp

* Supplies
vpwr VPWR 0 @vdd
vgnd VGND 0 0
vpb  VPB  0 @vdd
vnb  VNB  0 0

* Inputs and loads
@inputs
xdut @ports @cell
@loads

.control
set appendwrite
@body
quit
.endc
.end
