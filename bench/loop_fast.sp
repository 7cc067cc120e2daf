* crossldo fast-path loop broken at the transconductor's inputs, main loop closed
.include netlist/wires.spice
.include netlist/pass_array.spice
.param vdd=1.8 supply_ac=0 iload=0
* differential drive at the break: first amplitude, growth per step, cycles per step, steps
.param drive_first=4m drive_ratio=1.3 drive_cycles=6 drive_steps=20
.csparam drive_cycles={drive_cycles} drive_steps={drive_steps}
.option method=gear reltol=1e-4

* The core of netlist/crossldo_core.spice with the transconductor's inputs on their own ports
* (TC_P, TC_N) and its output through a 0 V source, so the drive into PG is a branch current.
* A second transconductor hangs on the gain stage's outputs as its load, so the coupling and
* gate capacitance stay on the driving side. Its bias is a copy of the first one's and its
* output goes into a still copy of PG, so nothing of it reaches the loop.
.subckt crossldo_core_split VIN VSS VOUT VREF IBIAS EN FB FB_DIV PG GS_P GS_N TC_P TC_N

* bias and enable
xbias VIN VSS IBIAS EN ENA ENA_N RESTORE IB_EA IB_GS IB_TC bias

* main path
xea VIN VSS VREF FB PG VOUT IB_EA ENA VETO_DN VETO_UP error_amp

* fast path, split at the transconductor's inputs
xgs VIN VSS FB VREF GS_P GS_N IB_GS RESTORE gain_stage
vbias_tc IB_TC_CELL IB_TC 0
xtc VIN VSS TC_P TC_N TC_OUT IB_TC_CELL RESTORE ENA VETO_DN VETO_UP transconductor
vdrive TC_OUT PG 0

* load of the gain stage
fbias_load IB_LOAD VSS vbias_tc 1
eveto_dn_load VETO_DN_LOAD VSS VETO_DN VSS 1
eveto_up_load VETO_UP_LOAD VSS VETO_UP VSS 1
epg_buffer PG_BUFFER VSS PG VSS 1
rpg_still PG_BUFFER PG_STILL 1meg
cpg_still PG_STILL VSS 1
epg_load PG_LOAD VSS PG_STILL VSS 1
xtc_load VIN VSS GS_P GS_N PG_LOAD IB_LOAD RESTORE ENA VETO_DN_LOAD VETO_UP_LOAD transconductor

* power stage
xpass VIN PG VOUT pass_array
xdiv VOUT FB_DIV VSS divider

* reference filter, 10 kohm outside
xcref VREF VSS cap_cmim w=36e-6 l=36e-6 m=1

* estimated wire loads of the blocks that the rows simulate as schematics
xw_bias VIN VSS ENA ENA_N RESTORE IB_EA IB_GS IB_TC wires_bias
xw_ea VIN VSS VREF FB PG wires_error_amp
xw_tc VIN VSS GS_P GS_N PG wires_transconductor
xw_pass VIN VSS PG VOUT FB_DIV wires_power
.ends crossldo_core_split

.include bench/sources.inc
.include bench/operating_point.inc
venable enable 0 {vdd}
renable enable en 10k

xdut vin 0 vout vref ibias en fb fb pg gs_p gs_n tc_p tc_n crossldo_core_split
* the operating point needs a start near regulation to converge
.nodeset v(vout)=1.2 v(fb)=0.4 v(pg)=1.0
cload vout 0 100p
iload vout 0 {iload}

* The break takes its DC level from the gain stage through a 1 s low-pass, so the
* transconductor rests where it would in the closed loop and sees no signal from it.
ehold_p hold_p_buffer 0 gs_p 0 1
rhold_p hold_p_buffer hold_p 1meg
chold_p hold_p 0 1
ehold_n hold_n_buffer 0 gs_n 0 1
rhold_n hold_n_buffer hold_n 1meg
chold_n hold_n 0 1

* Sine drive at the frequency held by vfrequency (in Hz as volts), its amplitude stepped up by
* drive_ratio every drive_cycles periods. Steps change at zero crossings of the sine.
vfrequency frequency 0 1meg
bwave wave 0 v = drive_first * pwr(drive_ratio, min(floor(time * v(frequency) / drive_cycles), drive_steps - 1))
+ * sin(2 * pi * v(frequency) * time)
bdrive_p tc_p 0 v = v(hold_p) + 0.5 * v(wave)
bdrive_n tc_n 0 v = v(hold_n) - 0.5 * v(wave)

* current into PG for the AC run, standing in for the transconductor's
iinject 0 pg dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(gs_p) v(gs_n) v(tc_p) v(tc_n) v(pg) v(vout) v(frequency) i(v.xdut.vdrive)

* G: voltage returned across the gain stage's outputs per ampere into PG. A pull-up lowers
* GS_P - GS_N, so G is taken as GS_N - GS_P and is positive at low frequency.
ac dec 40 10k 1g
let g_return = v(gs_n) - v(gs_p)
wrdata loop_fast_ac.dat g_return

* drive at the frequency where G first reaches -180 degrees
let g_phase = cph(g_return)
meas ac f180 when g_phase=-3.14159265 fall=1
alter vfrequency dc = f180
let drive_step = 1 / (64 * f180)
let drive_stop = drive_steps * drive_cycles / f180
echo "drive_hz = $&f180"

tran $&drive_step $&drive_stop 0 $&drive_step
let drive_in = v(tc_p) - v(tc_n)
let drive_out = i(v.xdut.vdrive)
wrdata loop_fast_tran.dat drive_in drive_out v(frequency) v(pg) v(vout)
.endc
.end
