* ---- @pin ramps, @label
@alters
alter @@v@pin[pulse] = [ 0 @vdd 2e-11 @ramp @ramp @width 1 ]
tran 1e-12 @stop 0 5e-12
meas tran charge_rise integ i(v@pin) from=0 to=@edge2
meas tran charge_fall integ i(v@pin) from=@edge2 to=@stop
echo "charge_rise @key = $&charge_rise" >> results.txt
echo "charge_fall @key = $&charge_fall" >> results.txt
destroy all
