alter cload = @load
alter @@vin[pulse] = [ @start @end 2e-11 @ramp @ramp 1 2 ]
tran 1e-13 @stop 0 @step
meas tran @name trig v(@output) val=@slew_from @edge=1 targ v(@output) val=@slew_to @edge=1
meas tran @lag trig at=@ramp_end targ v(@output) val=@slew_to @edge=1
set settle_plot = $curplot
setplot const
let @name = {$settle_plot}.@name
let @lag = {$settle_plot}.@lag
