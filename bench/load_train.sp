* crossldo load train 0, 50, 0, 50 mA with 3 us dwell, 1 us edges into 100 pF
.include netlist/wires.spice
.include netlist/pass_array.spice
.include netlist/crossldo_core.spice
.include netlist/crossldo.spice
.param vdd=1.8 supply_ac=0
.option method=gear reltol=1e-4

.include bench/sources.inc
.include bench/operating_point.inc
.include bench/drive_replica.inc
venable enable 0 {vdd}
renable enable en 10k

xdut vin 0 vout vref ibias en crossldo
* the operating point needs a start near regulation, with the error amplifier's boost-up diode
* just below VIN, where it floats at rest (bench/load_step.sp)
.nodeset v(vout)=1.2 v(xdut.fb)=0.4 v(xdut.xcore.pg)=1.0 v(xdut.xcore.xea.boost_up_bias)={vdd-0.002}
cload vout 0 100p
* rising edges at 4 and 12 us, falling at 8 and 24 us
iload vout 0 pwl(0 0 4u 0 5u 50m 8u 50m 9u 0 12u 0 13u 50m 24u 50m 25u 0)
* the DC sweep moves this source, since a PWL source keeps its own value in DC
iload_dc vout 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the transconductor's drive into PG, from the replicas of its output devices
save v(vout) v(xdut.xcore.pg)
+ i(vreplica_up) i(vreplica_down)

dc iload_dc 0 50m 50m
wrdata load_train_dc.dat v(vout)
tran 2n 36u
wrdata load_train.dat v(vout) v(xdut.xcore.pg)
+ i(vreplica_up) i(vreplica_down)
.endc
.end
