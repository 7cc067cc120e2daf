* crossldo small load step, 45 to 50 mA and back, for ringing at the heavy load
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
* the operating point needs a start near regulation, with the error amplifier's boost-up diode
* just below VIN, where it floats at rest (bench/load_step.sp)
.nodeset v(vout)=1.2 v(xdut.fb)=0.4 v(xdut.xcore.pg)=1.0 v(xdut.xcore.xea.boost_up_bias)={vdd-0.002}
cload vout 0 100p
iload vout 0 pwl(0 45m 4u 45m 5u 50m 16u 50m 17u 45m)
* the DC sweep moves this source, since a PWL source keeps its own value in DC: the PWL
* holds 45 mA there, so this source adds 0 to 5 mA on top of it
iload_dc vout 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc iload_dc 0 5m 5m
wrdata small_step_dc.dat v(vout)
tran 2n 28u
wrdata small_step.dat v(vout)
.endc
.end
