* ---- operating point with the gate at @gate V
alter vg dc = @gate
op
let drain_current = i(vd)
let drain_level = v(drain)
let temperature = v(temperature)
echo "drain_current = $&drain_current" >> results.txt
echo "drain_level = $&drain_level" >> results.txt
echo "temperature = $&temperature" >> results.txt
destroy all
