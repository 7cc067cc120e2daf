fast path delay, peak and rest transconductance into the pass gate
.param vdd=1.8 fb_step=10m
.include netlist/pass_array.spice

* supply and bias
Vin vin_src 0 {vdd}
Rin vin_src vin 0.1
Iib_gs ib_gs 0 2u
Rib_gs ib_gs 0 20Meg
Iib_tc ib_tc 0 1.07u
Rib_tc ib_tc 0 20Meg
Vena ena_src 0 {vdd}
Rena ena_src ena 10k
Vrestore restore_src 0 pwl 0 {vdd} 1u {vdd} 1.02u 0
Rrestore restore_src restore 10k

* reference and feedback, a step down at 3 us (10 mV unless fb_step is altered)
Vref vref_src 0 0.4
Rref vref_src vref 10k
Cref vref 0 2p
Vfb fb_src 0 dc 0.4 ac 1 pwl 0 0.4 3u 0.4 3.001u {0.4-fb_step}
Rfb fb_src fb 6.7k
Cfb fb 0 0.2p

* fast path into the real gate load
xgs vin 0 fb vref gs_p gs_n ib_gs restore gain_stage
xtc vin 0 gs_p gs_n pg_out ib_tc restore ena 0 0 transconductor
Vsense pg_out pg 0
xpass vin pg vout pass_array
Vout vout 0 1.2

* the error amplifier is absent, so a weak source holds the gate at rest
Vpg pg_hold 0 {vdd-0.6}
Rpg pg_hold pg 100k

.control
set num_threads=1
option method=gear reltol=1e-4

ac dec 20 100k 10meg
let gm_us = mag(i(vsense))*1e6
let fast_path_gm_rest_us = vecmax(gm_us)
echo "fast_path_gm_rest_us = $&fast_path_gm_rest_us"

tran 0.1n 4u 2.9u
let iout = i(vsense)*1e6
let hit = iout lt -150
let first = time*hit + 5u*(1-hit)
* a step that never reaches 150 uA prints 2000 ns, beyond any limit
let fast_path_delay_ns = (vecmin(first) - 3u)*1e9
let fast_path_peak_ua = -vecmin(iout)

echo "fast_path_delay_ns = $&fast_path_delay_ns"
echo "fast_path_peak_ua = $&fast_path_peak_ua"

* Peak drive against the FB error, beside the study's 600 uA tanh(((e - 18 mV)/30 mV)^2) above 18 mV.
* These runs take steps of up to 1 ns to stay short; at tt that moved the 50 mV peak by 0.3 uA.
foreach error_mv 10 18 25 35 50
  alterparam fb_step = {$error_mv}m
  reset
  tran 0.1n 4u 2.9u 1n
  let drive = -vecmin(i(vsense))*1e6
  let error = $error_mv
  let study = 600 * tanh(((error - 18) / 30)^2) * (error gt 18)
  echo "drive_{$error_mv}mv_ua = $&drive"
  echo "study_{$error_mv}mv_ua = $&study"
end
.endc
.end
