* ---- sweep @index: @shift V in series with the gate
alterparam @subcircuit @parameter = @shift
reset
dc vg 0 @stop @step
wrdata @file i(vd)
destroy all
