* crossldo loop gain, broken between the divider tap and both amplifier inputs
.include netlist/wires.spice
.include netlist/pass_array.spice
.include netlist/crossldo_core.spice
.param vdd=1.8 supply_ac=0 iload=0
.option method=gear reltol=1e-4

.include bench/sources.inc
.include bench/operating_point.inc
venable enable 0 {vdd}
renable enable en 10k

* The series source sits between the low-impedance divider tap and the amplifier
* gates, so the return ratio is -v(fb_div)/v(fb) and the DC loop stays closed.
xdut vin 0 vout vref ibias en fb fb_div crossldo_core
vbreak fb fb_div dc 0 ac 1
* the operating point needs a start near regulation to converge
.nodeset v(vout)=1.2 v(fb)=0.4 v(xdut.pg)=1.0
cload vout 0 100p
iload vout 0 {iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
let loop_gain = -v(fb_div)/v(fb)
wrdata loop.dat loop_gain
.endc
.end
