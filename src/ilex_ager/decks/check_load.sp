* @title
* ==============================================================================
* check_load.sp: one output edge at several slews and external loads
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
vramp @pin 0 pulse(@input_from @input_to @start 1e-11 1e-11 1 2)
@sides
xdut @ports @cell
cload @output 0 1e-15
@initial

.control
* Each list ends on a spare 0, because ngspice cannot index a vector of one value
compose ramps values @ramps 0
compose loads values @loads 0
compose steps values @steps 0
save v(@pin) v(@output)
let point = 0
while point < @count
  let ramp = ramps[point]
  let load = loads[point]
  let step = steps[point]
  alter cload = $&load
  alter @@vramp[pulse] = [ @input_from @input_to @start $&ramp $&ramp 1 2 ]

  * The window grows until the output has settled, at most @tries runs
  let window = @settle
  let tries = 1
  while tries <= @tries
    let tstop = @start + ramp + window
    tran $&step $&tstop 0 $&step
    let level = v(@output)[length(v(@output)) - 1]
    if abs(level - @rail) <= @tolerance
      break
    end
    if tries < @tries
      destroy all
    end
    let window = window * @growth
    let tries = tries + 1
  end

  meas tran delay trig v(@pin) val=@input_level @input_edge=1 targ v(@output) val=@output_level @output_edge=1
  meas tran transition trig v(@output) val=@slew_first @output_edge=1 targ v(@output) val=@slew_second @output_edge=1
  echo "delay $&point = $&delay" >> results.txt
  echo "transition $&point = $&transition" >> results.txt
  echo "level $&point = $&level" >> results.txt
  echo "ilex-progress point"
  destroy all
  let point = point + 1
end
quit
.endc
.end
