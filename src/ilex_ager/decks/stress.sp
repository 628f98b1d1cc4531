* @title
* ==============================================================================
* stress.sp: DC operating point of one cell in every input vector
* ==============================================================================

.lib "@models" @section
.include "@netlist"
.temp @temp

* Supplies
vpwr VPWR 0 @vdd
vgnd VGND 0 0
vpb  VPB  0 @vdd
vnb  VNB  0 0

* Inputs and the cell
@inputs
xdut @ports @cell

@holds

.control
@body
quit
.endc
.end
