* ---- @label
@alters

* Settle runs: the enable edge alone from the held output at three corners of the grid
unlet edge_load_first edge_base_first edge_ramp_first lag_load_first lag_base_first lag_ramp_first
unlet settle_gain edge_base edge_per_farad edge_per_second edge step tstop probe lag
unlet enabled threshold channel delay_enable slew_enable level_enable
unlet delay_disable level_disable rest_disable disable_stop disable_step disable_probe
alter vholdrail dc = @hold_rail
alter vpullrail dc = @pull_rail
alter @@vholdgate[pulse] = [ 1 0 @release 1e-12 1e-12 1 2 ]
alter rpull = @pull_off
@settle
destroy all
let settle_gain = @settle_factor * edge_load_first / @load_max
let edge_base = edge_base_first
let edge_per_farad = (edge_load_first - edge_base) / @load_span
let edge_per_second = (edge_ramp_first - edge_base) / @ramp_span
let lag = (lag_base_first + lag_ramp_first + abs(lag_base_first - lag_ramp_first)) / 2
if lag < 0
  let lag = 0
end
echo "settle_gain @key = $&settle_gain" >> results.txt
echo "settle_lag @key = $&lag" >> results.txt

* Grid: the enable edge from the held output, the disable edge under the pull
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

    * Enable: the output is held at @hold_rail V until 10 ps before the edge
    alter @@vholdgate[pulse] = [ 1 0 @release 1e-12 1e-12 1 2 ]
    alter rpull = @pull_off
    alter @@vin[pulse] = [ @disabled @enabled 2e-11 $&ramp $&ramp 1 2 ]
    tran @step_min $&tstop 0 $&step
    meas tran delay_enable trig v(@pin) val=@in_enable @enable=1 targ v(@output) val=@out_level @edge=1
    meas tran slew_enable trig v(@output) val=@slew_from @edge=1 targ v(@output) val=@slew_to @edge=1
    meas tran level_enable find v(@output) at=$&probe
    echo "delay_enable @key $&si $&li = $&delay_enable" >> results.txt
    echo "slew_enable @key $&si $&li = $&slew_enable" >> results.txt
    echo "level_enable @key $&si $&li = $&level_enable" >> results.txt
    destroy all

    * Disable: channel conductance of the enable-driven fingers, the output under the pull
    * Their current is no event: the edge couples more than the pull's current into the stack
    * through the fingers' gate overlap, so it dips below a tenth while they are fully on.
    alter @@vholdgate[pulse] = [ 0 0 @release 1e-12 1e-12 1 2 ]
    alter rpull = @pull
    alter @@vin[pulse] = [ @enabled @disabled 2e-11 $&ramp $&ramp 1 2 ]
    let disable_stop = 2e-11 + ramp + @disable_window
    let disable_step = ramp / @disable_divisor
    if disable_step > @disable_step_max
      let disable_step = @disable_step_max
    end
    tran @step_min $&disable_stop 0 $&disable_step
    let channel = @channel
    let enabled = channel[0]
    let threshold = @event_fraction * enabled
    let level_disable = v(@output)[0]
    meas tran delay_disable trig v(@pin) val=@in_disable @disable=1 targ channel val=$&threshold fall=last
    let disable_probe = disable_stop - 2e-12
    meas tran rest_disable find channel at=$&disable_probe
    echo "delay_disable @key $&si $&li = $&delay_disable" >> results.txt
    echo "level_disable @key $&si $&li = $&level_disable" >> results.txt
    echo "conductance_disable @key $&si $&li = $&enabled" >> results.txt
    echo "rest_disable @key $&si $&li = $&rest_disable" >> results.txt
    destroy all
    echo "ilex-progress point"
    let li = li + 1
  end
  let si = si + 1
end
echo "ilex-progress state @key"
