* error_amp step: PG slew and supply current for 100 mV steps at FB
.param vdd=1.8

* supplies, amplifier fed on its own so that pass current stays out of the reading
vsupply supply 0 {vdd}
rsupply supply vin 0.1
vpass vin_pass 0 {vdd}
vout vout 0 1.2
venable ena 0 {vdd}

* bias current, Norton source
ibias ib 0 1.03u
rbias ib 0 20meg
cbias ib 0 0.5p

* reference and feedback, 100 mV below VREF, then above, then below again
vref vref 0 0.4
vfb fb_source 0 pwl(0 0.3 2u 0.3 2.01u 0.5 22u 0.5 22.01u 0.3)
rfb fb_source fb 1k

xamp vin 0 vref fb pg vout ib ena veto_dn veto_up error_amp
* the pass array's gate, 10.0 to 11.5 pF over the corners (bench pass_gate); VIN and VOUT
* are both held here, so one capacitor stands for its gate-source and gate-drain parts
cgate pg vin_pass 11p

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 2n 42u 0 10n

meas tran pg_low avg v(pg) from=1.5u to=1.99u
meas tran pg_high avg v(pg) from=21.5u to=21.99u
let pg_20 = pg_low + 0.2 * (pg_high - pg_low)
let pg_80 = pg_low + 0.8 * (pg_high - pg_low)
meas tran up_20 when v(pg)=$&pg_20 rise=1 td=2u
meas tran up_80 when v(pg)=$&pg_80 rise=1 td=2u
meas tran down_80 when v(pg)=$&pg_80 fall=1 td=22u
meas tran down_20 when v(pg)=$&pg_20 fall=1 td=22u
meas tran peak_current max i(vsupply)
meas tran least_current min i(vsupply)

* slew in V/us over the 20 to 80 percent span of the PG swing
let slew_up = 0.6 * (pg_high - pg_low) / (up_80 - up_20) / 1e6
let slew_down = 0.6 * (pg_high - pg_low) / (down_20 - down_80) / 1e6
let peak_ua = 1e6 * max(abs(peak_current), abs(least_current))
echo pg_low_v = $&pg_low
echo pg_high_v = $&pg_high
echo pg_slew_up_v_per_us = $&slew_up
echo pg_slew_down_v_per_us = $&slew_down
echo peak_vin_current_ua = $&peak_ua
.endc
.end
