* @title
* ==============================================================================
* arc.sp: delay and transition of one cell and related pin
* ==============================================================================

.lib "@models" @section
.include "@netlist"
.temp @temp

* Supplies
vpwr VPWR 0 @vdd
vgnd VGND 0 0
vpb  VPB  0 @vdd
vnb  VNB  0 0

* Stimulus, side inputs and load
vin @pin 0 pulse(0 @vdd 20p 10p 10p 1n 1)
@sides
xdut @ports @cell
cload @output 0 1e-15
@fixtures

.control
set appendwrite
compose slews values @slews
compose loads values @loads
@body
quit
.endc
.end
