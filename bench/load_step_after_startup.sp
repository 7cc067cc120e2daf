* crossldo load step 0 to 50 mA shortly after start-up from EN
.include netlist/wires.spice
.include netlist/pass_array.spice
.include netlist/crossldo_core.spice
.include netlist/crossldo.spice
.param vdd=1.8 supply_ac=0
.option method=gear reltol=1e-4

.include bench/sources.inc
* EN rises at 1 us; the load rises 2 us after the slowest start-up that the
* specification allows would have ended (1 + 20 + 2 us)
venable enable 0 pwl(0 0 1u 0 1.1u {vdd})
renable enable en 10k

xdut vin 0 vout vref ibias en crossldo
* the operating point needs a start near regulation to converge
.nodeset v(vout)=1.2 v(xdut.fb)=0.4 v(xdut.xcore.pg)=1.0
cload vout 0 100p
iload vout 0 pwl(0 0 23u 0 24u 50m 36u 50m 37u 0)
* the DC sweep moves this source, since a PWL source keeps its own value in DC
iload_dc vout 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc iload_dc 0 50m 50m
wrdata after_startup_dc.dat v(vout)
tran 2n 48u
wrdata after_startup.dat v(vout)
.endc
.end
