** buffer trip of long_buffer, DC sweep of its input
Vsupply VDD 0 {vdd}
Vin IN 0 0
xbuf IN OUT VDD 0 long_buffer

.param vdd=1.2
.option gmin=1e-18

.control
set num_threads=1

* supply as signoff set it, kept in the const plot, which outlives the op
* plot because every vector made before the first analysis lands there
let supply = 0
let half   = 0
let step   = 0
op
let const.supply = v(vdd)
let const.half   = 0.5 * const.supply
let const.step   = const.supply / 4000
destroy all

* input swept up, OUT crossing VDD/2 on its fall
dc Vin 0 $&const.supply $&const.step
meas dc buffer_trip_v when v(out)=$&const.half fall=1 > /dev/null
print buffer_trip_v
.endc

.end
