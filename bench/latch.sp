* gain stage hysteresis and cross-coupled ratio, loaded by the transconductor
.param vdd=1.8 sweep=2u

* supply, and the bias currents drawn out of the IB pins
vsupply supply 0 {vdd}
rsupply supply vin 0.1
ibias_gs ib_gs 0 2u
rbias_gs ib_gs 0 20meg
ibias_tc ib_tc 0 2u
rbias_tc ib_tc 0 20meg
venable ena 0 {vdd}
vrestore restore 0 0

* triangle of +-20 mV at FB around VREF, one sweep each way every {sweep}
vreference reference 0 0.4
rreference reference vref 1k
vfeedback feedback 0 pwl(0 0.4 {sweep/2} 0.38 {1.5*sweep} 0.42 {2.5*sweep} 0.38 {3.5*sweep} 0.42 {4.5*sweep} 0.38)
rfeedback feedback fb 1k

xgs vin 0 fb vref gs_p gs_n ib_gs restore gain_stage
xtc vin 0 gs_p gs_n pg ib_tc restore ena transconductor
vpg pg 0 {vdd-0.6}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ratio_p = @n.xgs.xm7.nsg13_hv_nmos[gm]/@n.xgs.xm5.nsg13_hv_nmos[gm]
let ratio_n = @n.xgs.xm8.nsg13_hv_nmos[gm]/@n.xgs.xm6.nsg13_hv_nmos[gm]
let latch_ratio = ratio_p*ratio_n
echo "latch_ratio = $&latch_ratio"

* A second run at half the rate tells a latched state, whose loop stays, from the
* dynamics of the cross-coupling corner, whose loop shrinks with the rate.
tran 2n 9u
wrdata latch_fast.dat v(fb) v(vref) v(gs_p) v(gs_n)
alterparam sweep=4u
reset
tran 4n 18u
wrdata latch_slow.dat v(fb) v(vref) v(gs_p) v(gs_n)
.endc
.end
