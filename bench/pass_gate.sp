* pass array at full load: drain current and gate capacitance with 0.25 V across and PG at 0.15 V
.include netlist/pass_array.spice
.param vdd=1.5

vsupply supply 0 {vdd}
rsupply supply vin 0.1
vout vout 0 {vdd-0.25-0.005}
vgate pg 0 dc 0.15 ac 1
xpass vin pg vout pass_array

.control
set num_threads=1
op
let pass_ma = i(vout)*1e3
echo "pass_ma = $&pass_ma"
ac lin 1 1meg 1meg
let gate_pf = imag(-i(vgate))/(2*pi*1e6)*1e12
echo "gate_pf = $&gate_pf"
.endc
.end
