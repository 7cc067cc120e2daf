* crossldo supply rejection at 50 mA
.include netlist/wires.spice
.include netlist/pass_array.spice
.include netlist/crossldo_core.spice
.include netlist/crossldo.spice
.param vdd=1.8 supply_ac=1
.option method=gear reltol=1e-4

.include bench/sources.inc
.include bench/operating_point.inc
venable enable 0 {vdd}
renable enable en 10k

xdut vin 0 vout vref ibias en crossldo
* the operating point needs a start near regulation to converge
.nodeset v(vout)=1.2 v(xdut.fb)=0.4 v(xdut.xcore.pg)=1.0
cload vout 0 100p
iload vout 0 50m

.control
set num_threads=1
ac dec 20 100 10meg
let rejection_db = -vdb(vout)
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_100k_db find rejection_db at=100k
.endc
.end
