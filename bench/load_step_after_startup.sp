* crossldo load step 0 to 50 mA shortly after start-up from EN
.include netlist/wires.spice
.include netlist/pass_array.spice
.include netlist/crossldo_core.spice
.include netlist/crossldo.spice
.param vdd=1.8 supply_ac=0 enable_from=0
.option method=gear reltol=1e-4

.include bench/sources.inc
.include bench/operating_point.inc
* EN rises at 1 us; the load rises at 16 us, 2 us after the slowest start-up from EN
* of the schematic (13.1 us after EN, slow_cold)
venable enable 0 pwl(0 {enable_from*vdd} 1u {enable_from*vdd} 1.1u {vdd})
renable enable en 10k

xdut vin 0 vout vref ibias en crossldo
* the operating point needs a start near regulation to converge
.nodeset v(vout)=1.2 v(xdut.fb)=0.4 v(xdut.xcore.pg)=1.0
cload vout 0 100p
iload vout 0 pwl(0 0 16u 0 17u 50m 28u 50m 29u 0)
* the DC sweep moves this source, since a PWL source keeps its own value in DC
iload_dc vout 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* DC values with EN high, then the transient from EN low
alterparam enable_from=1
reset
dc iload_dc 0 50m 50m
wrdata after_startup_dc.dat v(vout)
alterparam enable_from=0
reset
tran 2n 40u
wrdata after_startup.dat v(vout)
.endc
.end
