* ---- @label
@alters

* Settle runs: each edge alone from DC at three corners of the grid
* A failed measure leaves an earlier state's vector in place, so every one is cleared first.
unlet edge_load_first edge_load_second edge_base_first edge_base_second edge_ramp_first edge_ramp_second
unlet lag_load_first lag_load_second lag_base_first lag_base_second lag_ramp_first lag_ramp_second
unlet settle_gain edge_load edge_base edge_least edge_slow edge_per_farad edge_per_second edge step tstop probe
unlet lag_base lag_ramp lag
@settle
destroy all
let edge_load = (edge_load_first + edge_load_second + abs(edge_load_first - edge_load_second)) / 2
let settle_gain = @settle_factor * edge_load / @load_max
let edge_base = (edge_base_first + edge_base_second - abs(edge_base_first - edge_base_second)) / 2
let edge_least = (edge_load_first + edge_load_second - abs(edge_load_first - edge_load_second)) / 2
let edge_slow = (edge_ramp_first + edge_ramp_second - abs(edge_ramp_first - edge_ramp_second)) / 2
let edge_per_farad = (edge_least - edge_base) / @load_span
let edge_per_second = (edge_slow - edge_base) / @ramp_span

* Lag of the output edge's end behind the input ramp's end at the smallest load
* A cell whose output follows an internal stage (fa_1 SUM) ends its edge hundreds of ps after
* the input, so the window holds that lag on top of the load term.
let lag_base = (lag_base_first + lag_base_second + abs(lag_base_first - lag_base_second)) / 2
let lag_ramp = (lag_ramp_first + lag_ramp_second + abs(lag_ramp_first - lag_ramp_second)) / 2
let lag = (lag_base + lag_ramp + abs(lag_base - lag_ramp)) / 2
if lag < 0
  let lag = 0
end
echo "settle_gain @key = $&settle_gain" >> results.txt
echo "settle_lag @key = $&lag" >> results.txt

* Grid: each edge is its own transient from the DC state before it
let si = 0
while si < length(slews)
  let ramp = slews[si] / @ramp_fraction
  let li = 0
  while li < length(loads)
    let load = loads[li]
    alter cload = $&load
    let tstop = 2e-11 + ramp + @settle_floor + lag + settle_gain * load
    let probe = tstop - 2e-12
    let edge = edge_base + edge_per_farad * (load - @load_min) + edge_per_second * (ramp - @ramp_min)
    let step = edge / @step_divisor
    if step > @step_max
      let step = @step_max
    end
    if step < @step_min
      let step = @step_min
    end
    echo "step @key $&si $&li = $&step" >> results.txt

    * Rising input
    alter @@vin[pulse] = [ 0 @vdd 2e-11 $&ramp $&ramp 1 2 ]
    tran @step_min $&tstop 0 $&step
    meas tran delay_first trig v(@pin) val=@in_rise rise=1 targ v(@output) val=@out_first @first=1
    meas tran slew_first trig v(@output) val=@first_from @first=1 targ v(@output) val=@first_to @first=1
    meas tran level_first find v(@output) at=$&probe
    echo "delay_first @key $&si $&li = $&delay_first" >> results.txt
    echo "slew_first @key $&si $&li = $&slew_first" >> results.txt
    echo "level_first @key $&si $&li = $&level_first" >> results.txt
    destroy all

    * Falling input
    alter @@vin[pulse] = [ @vdd 0 2e-11 $&ramp $&ramp 1 2 ]
    tran @step_min $&tstop 0 $&step
    meas tran delay_second trig v(@pin) val=@in_fall fall=1 targ v(@output) val=@out_second @second=1
    meas tran slew_second trig v(@output) val=@second_from @second=1 targ v(@output) val=@second_to @second=1
    meas tran level_second find v(@output) at=$&probe
    echo "delay_second @key $&si $&li = $&delay_second" >> results.txt
    echo "slew_second @key $&si $&li = $&slew_second" >> results.txt
    echo "level_second @key $&si $&li = $&level_second" >> results.txt
    destroy all
    echo "ilex-progress point"
    let li = li + 1
  end
  let si = si + 1
end
echo "ilex-progress state @key"
