* ---- operating point with the gate at @gate V
alter vg dc = @gate
op
let drain_current = i(vd)
echo "drain_current = $&drain_current" >> results.txt
destroy all
