* ---- @label
@alters
alter cload = @load_max
alter @@vin[pulse] = [ 0 @vdd 2e-11 @ramp_min @ramp_min @settle_window 1 ]
tran 1e-12 @settle_stop 0 5e-12
meas tran settle_first trig v(@output) val=@first_from @first=1 targ v(@output) val=@first_to @first=1
meas tran settle_second trig v(@output) val=@second_from @second=1 targ v(@output) val=@second_to @second=1
set settle_plot = $curplot
setplot const
let settle_first = {$settle_plot}.settle_first
let settle_second = {$settle_plot}.settle_second
let settle_gain = @settle_factor * (settle_first + settle_second + abs(settle_first - settle_second)) / 2 / @load_max
destroy all
echo "settle_gain @key = $&settle_gain" >> results.txt
let si = 0
while si < length(slews)
  let ramp = slews[si] / @ramp_fraction
  let li = 0
  while li < length(loads)
    let load = loads[li]
    alter cload = $&load
    let width = @settle_floor + settle_gain * load
    let edge2 = 2e-11 + ramp + width
    let tstop = edge2 + ramp + width
    let probe = tstop - 2e-12
    alter @@vin[pulse] = [ 0 @vdd 2e-11 $&ramp $&ramp $&width 1 ]
    tran 1e-12 $&tstop 0 5e-12
    meas tran delay_first trig v(@pin) val=@in_rise rise=1 targ v(@output) val=@out_first @first=1
    meas tran slew_first trig v(@output) val=@first_from @first=1 targ v(@output) val=@first_to @first=1
    meas tran delay_second trig v(@pin) val=@in_fall fall=1 targ v(@output) val=@out_second @second=1
    meas tran slew_second trig v(@output) val=@second_from @second=1 targ v(@output) val=@second_to @second=1
    meas tran level_first find v(@output) at=$&edge2
    meas tran level_second find v(@output) at=$&probe
    echo "delay_first @key $&si $&li = $&delay_first" >> results.txt
    echo "slew_first @key $&si $&li = $&slew_first" >> results.txt
    echo "delay_second @key $&si $&li = $&delay_second" >> results.txt
    echo "slew_second @key $&si $&li = $&slew_second" >> results.txt
    echo "level_first @key $&si $&li = $&level_first" >> results.txt
    echo "level_second @key $&si $&li = $&level_second" >> results.txt
    destroy all
    let li = li + 1
  end
  let si = si + 1
end
