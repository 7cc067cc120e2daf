* crossldo untrimmed output error over a slow 0 to 50 mA sweep
.include netlist/wires.spice
.include netlist/pass_array.spice
.include netlist/crossldo_core.spice
.include netlist/crossldo.spice
.param vdd=1.8 supply_ac=0
.option method=gear reltol=1e-4

.include bench/sources.inc
.include bench/operating_point.inc
venable enable 0 {vdd}
renable enable en 10k

xdut vin 0 vout vref ibias en crossldo
* the operating point needs a start near regulation to converge
.nodeset v(vout)=1.2 v(xdut.fb)=0.4 v(xdut.xcore.pg)=1.0
cload vout 0 100p
iload vout 0 0

.control
set num_threads=1
dc iload 0 50m 1m
let error = abs(v(vout) - 1.2)
meas dc error_worst max error
let error_mv = error_worst*1000
echo "error_mv = $&error_mv"

* signed, so that the mean and spread over the samples mean something
meas dc vout_light find v(vout) at=0
meas dc vout_heavy find v(vout) at=50m
let error_0ma_mv = (vout_light - 1.2)*1000
let error_50ma_mv = (vout_heavy - 1.2)*1000
echo "error_0ma_mv = $&error_0ma_mv"
echo "error_50ma_mv = $&error_50ma_mv"
.endc
.end
