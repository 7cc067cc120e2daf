* crossldo start-up, from EN rising and from a VIN ramp with EN tied to VIN
.include netlist/wires.spice
.include netlist/pass_array.spice
.include netlist/crossldo_core.spice
.include netlist/crossldo.spice
.include bench/operating_point.inc
.param vdd=1.8
.param supply_from=1 enable_from=0 enable_ramp=100n
.option method=gear reltol=1e-4

* supply and EN start at 0 or at VIN (the *_from flags), and move from 1 us
vsupply supply 0 pwl(0 {supply_from*vdd} 1u {supply_from*vdd} 11u {vdd})
rsupply supply vin 0.1
venable enable 0 pwl(0 {enable_from*vdd} 1u {enable_from*vdd} {1u+enable_ramp} {vdd})
renable enable en 10k
vreference reference 0 0.4
rreference reference vref 10k
ibias 0 ibias 2u
rbias ibias 0 20meg
cbias ibias 0 0.5p

xdut vin 0 vout vref ibias en crossldo
* the operating point needs a start near regulation to converge; without VIN in it, the DC
* sweep at tt failed every Newton, gmin and source step and its transient fallback
.nodeset v(vin)={vdd} v(vout)=1.2 v(xdut.fb)=0.4 v(xdut.xcore.pg)=1.0
cload vout 0 100p
iload vout 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DC value with everything on
alterparam enable_from=1
reset
dc iload 0 1u 1u
wrdata startup_dc.dat v(vout)

* EN rising at 1 us, VIN already up
alterparam enable_from=0
reset
tran 5n 42u
wrdata startup_enable.dat v(vout)

* VIN from 0 in 10 us, EN following it
alterparam supply_from=0
alterparam enable_ramp=10u
reset
tran 5n 42u
wrdata startup_supply.dat v(vout)
.endc
.end
