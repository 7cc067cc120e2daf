* crossldo load step, 0 to 50 mA and back with 1 us edges into 100 pF
.include netlist/wires.spice
.include netlist/pass_array.spice
.include netlist/crossldo_core.spice
.include netlist/crossldo.spice
.param vdd=1.8 supply_ac=0 iload_high=50m
.param t_rise=4u t_fall=16u t_edge=1u
.option method=gear reltol=1e-4

.include bench/sources.inc
.include bench/operating_point.inc
.include bench/drive_replica.inc
venable enable 0 {vdd}
renable enable en 10k

xdut vin 0 vout vref ibias en crossldo
* the operating point needs a start near regulation to converge. The error amplifier's boost-up
* diode carries almost no current at rest, so its node floats a few mV below VIN, and without a
* start there Newton fails at tt and the 60 us transient fallback leaves the node 0.24 V low, which
* reads 3 mV more undershoot at tt; a start at VIN itself also failed at tt
.nodeset v(vout)=1.2 v(xdut.fb)=0.4 v(xdut.xcore.pg)=1.0 v(xdut.xcore.xea.boost_up_bias)={vdd-0.002}
cload vout 0 100p
iload vout 0 pwl(0 0 {t_rise} 0 {t_rise+t_edge} {iload_high} {t_fall} {iload_high} {t_fall+t_edge} 0)
* the DC sweep moves this source, since a PWL source keeps its own value in DC
iload_dc vout 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the transconductor's drive into PG, from the replicas of its output devices
save v(vout) v(vin) v(xdut.xcore.pg) i(vsupply)
+ i(vreplica_up) i(vreplica_down)

* DC values at both loads, for the recovery band
dc iload_dc 0 50m 50m
wrdata load_step_dc.dat v(vout)

* A 4 ns step keeps the run on the extracted cells within a minute; the solver still shortens
* it on the edges, and against 2 ns the peaks at tt moved by under 0.5 mV.
tran 4n 28u
wrdata load_step.dat v(vout) v(vin) v(xdut.xcore.pg) i(vsupply)
+ i(vreplica_up) i(vreplica_down)
.endc
.end
