* crossldo quiescent current at no load, from a settled transient
.include netlist/wires.spice
.include netlist/pass_array.spice
.include netlist/crossldo_core.spice
.include netlist/crossldo.spice
.param vdd=1.8 supply_ac=0
.option method=gear reltol=1e-4

.include bench/sources.inc
.include bench/operating_point.inc
.include bench/bias_pin.inc
venable enable 0 {vdd}
renable enable en 10k

xdut vin 0 vout vref ibias en crossldo
* the operating point needs a start near regulation to converge
.nodeset v(vout)=1.2 v(xdut.fb)=0.4 v(xdut.xcore.pg)=1.0
cload vout 0 100p

.control
set num_threads=1
save all @n.xdut.xcore.xtc.xmtail.nsg13_hv_pmos[ids]
tran 10n 20u

* VIN current plus the current into the bias pin
meas tran isupply avg i(vsupply) from=18u to=20u
meas tran vbias_pin avg v(ibias) from=18u to=20u
let ibias_pin_ua = ($inorton - vbias_pin/@rbias[resistance])*1e6
let iq_ua = -isupply*1e6 + ibias_pin_ua
echo "ibias_pin_ua = $&ibias_pin_ua"
echo "iq_ua = $&iq_ua"

* the fast path's tail at rest, which a held remainder would raise
meas tran tc_tail avg @n.xdut.xcore.xtc.xmtail.nsg13_hv_pmos[ids] from=18u to=20u
let tc_tail_ua = abs(tc_tail)*1e6
echo "tc_tail_ua = $&tc_tail_ua"
.endc
.end
