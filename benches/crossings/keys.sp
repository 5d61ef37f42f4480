** keys bench: MIM tile and stage currents under the res and cap keys
Vsupply VDD 0 {vdd}

* MIM tile, driven at 1 kHz
Vtile TILE 0 dc 0 ac 1
xtile TILE 0 mim_tile

* one Osc A stage with its output held at VDD/2, input high then low
Vhigh INH 0 {vdd}
Vdown OUTH 0 {vdd/2}
xdown INH OUTH VDD 0 osc_a_stage
Vup OUTL 0 {vdd/2}
xup 0 OUTL VDD 0 osc_a_stage

.param vdd=1.2
.option gmin=1e-18

.control
set num_threads=1

* starved pull-down and switched pull-up currents
op
let starved_pa = -1e12 * i(vdown)
let pull_up_na = 1e9 * i(vup)
print starved_pa
print pull_up_na
destroy all

* tile capacitance from the current at 1 kHz
ac lin 1 1k 1k
let mim_ff = -1e15 * imag(i(vtile)) / (2 * pi * 1k)
print mim_ff
.endc

.end
