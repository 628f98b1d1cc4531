* @title
* ==============================================================================
* stress_sweep.sp: one gate sweep shared by every pMOS size
* ==============================================================================

.lib "@models" @section
.temp @temp

* Gate shared by every device, each drain on its own source, sources and bodies at ground
vg gate 0 0
@devices

.control
set wr_singlescale
set wr_vecnames
dc vg 0 @stop @step
wrdata @file @currents
quit
.endc
.end
