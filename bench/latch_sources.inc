* Latch bench sources: supply, the bias currents drawn out of the IB pins, and a triangle at FB.
.param vdd=1.8 sweep=2u

vsupply supply 0 {vdd}
rsupply supply vin 0.1
ibias_gs ib_gs 0 2u
rbias_gs ib_gs 0 20meg
ibias_tc ib_tc 0 1.07u
rbias_tc ib_tc 0 20meg
venable ena 0 {vdd}
vrestore restore 0 0

* triangle of +-20 mV at FB around VREF, one sweep each way every {sweep}
vreference reference 0 0.4
rreference reference vref 1k
vfeedback feedback 0 pwl(0 0.4 {sweep/2} 0.38 {1.5*sweep} 0.42 {2.5*sweep} 0.38 {3.5*sweep} 0.42 {4.5*sweep} 0.38)
rfeedback feedback fb 1k
vpg pg 0 {vdd-0.6}
