gain stage differential gain and bandwidth, loaded by the transconductor
.param vdd=1.8

* supply and bias
Vin vin_src 0 {vdd}
Rin vin_src vin 0.1
Iib_gs ib_gs 0 2u
Rib_gs ib_gs 0 20Meg
Iib_tc ib_tc 0 1.07u
Rib_tc ib_tc 0 20Meg
Vena ena 0 {vdd}
Vrestore restore 0 0

* inputs, driven differentially around 0.4 V
Vref vref_src 0 dc 0.4 ac 0.5 180
Rref vref_src vref 1k
Vfb fb_src 0 dc 0.4 ac 0.5
Rfb fb_src fb 1k

xgs vin 0 fb vref gs_p gs_n ib_gs restore gain_stage
xtc vin 0 gs_p gs_n pg ib_tc restore ena 0 0 transconductor
Cw_p gs_p 0 10f
Cw_n gs_n 0 10f
Vpg pg 0 {vdd-0.6}

.control
set num_threads=1
option method=gear reltol=1e-4
ac dec 40 1k 1g
let gain = mag(v(gs_p)-v(gs_n))
meas ac gs_gain find gain at=2meg
let corner = gs_gain/sqrt(2)
meas ac bw when gain=corner fall=last
let gs_bw_mhz = bw/1e6
echo "gs_gain = $&gs_gain"
echo "gs_bw_mhz = $&gs_bw_mhz"
.endc
.end
