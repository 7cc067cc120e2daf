gain stage rest offset against its linear window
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

* FB ramps 60 mV up and down from the rest point, 400 ns a ramp, above the coupling corner
Vref vref_src 0 0.4
Rref vref_src vref 1k
Vfb fb_src 0 dc 0.4 ac 1 pwl 0 0.4 1u 0.4 1.4u 0.46 1.8u 0.4 2.2u 0.34 2.6u 0.4
Rfb fb_src fb 1k

xgs vin 0 fb vref gs_p gs_n ib_gs restore gain_stage
xtc vin 0 gs_p gs_n pg ib_tc restore ena 0 0 transconductor
Vpg pg 0 {vdd-0.6}

.control
set num_threads=1
option method=gear reltol=1e-4
op
let rest = abs(v(gs_p)-v(gs_n))
set rest_v = $&rest
ac lin 1 2meg 2meg
let gain_hf = mag(v(gs_p)-v(gs_n))
set gain_v = $&gain_hf
let gs_offset_mv = $rest_v/$gain_v*1e3
echo "gs_offset_mv = $&gs_offset_mv"

tran 0.5n 2.6u
let vd = v(gs_p)-v(gs_n)
let vi = v(fb)-v(vref)
let excess = deriv(vd) - 0.5*$gain_v*deriv(vi)

* first point on each ramp where the incremental gain has halved
meas tran t_up when excess=0 fall=1 from=1.02u to=1.4u
meas tran t_down when excess=0 rise=1 from=1.82u to=2.2u
meas tran v_up find vi at=$&t_up
meas tran v_down find vi at=$&t_down
let gs_linear_mv = abs(v_up)*1e3
if abs(v_down) lt abs(v_up)
  let gs_linear_mv = abs(v_down)*1e3
end
echo "gs_linear_mv = $&gs_linear_mv"
.endc
.end
