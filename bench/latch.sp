gain stage hysteresis and cross-coupled ratio, loaded by the transconductor
.param vdd=1.8

* supply and bias
Vin vin_src 0 {vdd}
Rin vin_src vin 0.1
Iib_gs ib_gs 0 2u
Rib_gs ib_gs 0 20Meg
Iib_tc ib_tc 0 2u
Rib_tc ib_tc 0 20Meg
Vena ena 0 {vdd}
Vrestore restore 0 0

* triangle of +-20 mV differential, 2 us a sweep
Vref vref_src 0 0.4
Rref vref_src vref 1k
Vfb fb_src 0 pwl 0 0.4 1u 0.38 3u 0.42 5u 0.38 7u 0.42 9u 0.38
Rfb fb_src fb 1k

xgs vin 0 fb vref gs_p gs_n ib_gs gain_stage
xtc vin 0 gs_p gs_n pg ib_tc restore ena transconductor
Vpg pg 0 {vdd-0.6}

.control
set num_threads=1
option method=gear reltol=1e-4
op
let ratio_p = @n.xgs.xm7.nsg13_hv_nmos[gm]/@n.xgs.xm5.nsg13_hv_nmos[gm]
let ratio_n = @n.xgs.xm8.nsg13_hv_nmos[gm]/@n.xgs.xm6.nsg13_hv_nmos[gm]
let latch_ratio = ratio_p*ratio_n
echo "latch_ratio = $&latch_ratio"

tran 2n 9u
let vin_diff = v(fb)-v(vref)
let vout_diff = v(gs_p)-v(gs_n)
set wr_singlescale
set wr_vecnames
wrdata latch.dat vin_diff vout_diff

* second up and down sweeps, after the start-up transient
meas tran t_up when vout_diff=0 rise=2
meas tran t_down when vout_diff=0 fall=2
meas tran v_up find vin_diff at=$&t_up
meas tran v_down find vin_diff at=$&t_down
let hysteresis_mv = abs(v_up - v_down)*1e3
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
