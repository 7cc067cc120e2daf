* crossldo quiescent current by block: the blocks of crossldo_core, each on its own supply meter
.include netlist/wires.spice
.include netlist/pass_array.spice
.param vdd=1.8 supply_ac=0
.option method=gear reltol=1e-4

.include bench/sources.inc
.include bench/operating_point.inc
.include bench/bias_pin.inc
venable enable 0 {vdd}
renable enable en 10k

* same connections as netlist/crossldo_core.spice, with FB tied to FB_DIV
vmeter_bias vin vin_bias 0
vmeter_ea vin vin_ea 0
vmeter_gs vin vin_gs 0
vmeter_tc vin vin_tc 0
vmeter_pass vin vin_pass 0
xbias vin_bias 0 ibias en ena ena_n restore ib_ea ib_gs ib_tc bias
xea vin_ea 0 vref fb pg vout ib_ea ena veto_dn veto_up error_amp
xgs vin_gs 0 fb vref gs_p gs_n ib_gs restore gain_stage
xtc vin_tc 0 gs_p gs_n pg ib_tc restore ena veto_dn veto_up transconductor
xpass vin_pass pg vout pass_array
xdiv vout fb 0 divider
xcref vref 0 cap_cmim w=36e-6 l=36e-6 m=1
xw_bias vin 0 ena ena_n restore ib_ea ib_gs ib_tc wires_bias
xw_ea vin 0 vref fb pg wires_error_amp
xw_tc vin 0 gs_p gs_n pg wires_transconductor
xw_pass vin 0 pg vout fb wires_power
cload vout 0 100p
.nodeset v(vout)=1.2 v(fb)=0.4 v(pg)=1.0

.control
set num_threads=1
tran 10n 20u
meas tran bias_ua avg i(vmeter_bias) from=18u to=20u
meas tran error_amp_ua avg i(vmeter_ea) from=18u to=20u
meas tran gain_stage_ua avg i(vmeter_gs) from=18u to=20u
meas tran transconductor_ua avg i(vmeter_tc) from=18u to=20u
meas tran pass_and_divider_ua avg i(vmeter_pass) from=18u to=20u
meas tran vbias_pin avg v(ibias) from=18u to=20u
let iq_bias_ua = bias_ua*1e6
let iq_error_amp_ua = error_amp_ua*1e6
let iq_gain_stage_ua = gain_stage_ua*1e6
let iq_transconductor_ua = transconductor_ua*1e6
let iq_pass_divider_ua = pass_and_divider_ua*1e6
let ibias_pin_ua = ($inorton - vbias_pin/@rbias[resistance])*1e6
echo "iq_bias_ua = $&iq_bias_ua"
echo "iq_error_amp_ua = $&iq_error_amp_ua"
echo "iq_gain_stage_ua = $&iq_gain_stage_ua"
echo "iq_transconductor_ua = $&iq_transconductor_ua"
echo "iq_pass_divider_ua = $&iq_pass_divider_ua"
echo "ibias_pin_ua = $&ibias_pin_ua"
.endc
.end
