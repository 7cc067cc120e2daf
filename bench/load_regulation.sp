* crossldo load regulation, VOUT from a slow 0 to 50 mA sweep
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
meas dc vout_0 find v(vout) at=0
meas dc vout_50 find v(vout) at=50m
let delta_mv = abs(vout_0 - vout_50)*1000
echo "delta_mv = $&delta_mv"
.endc
.end
