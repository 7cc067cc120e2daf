* Operating point of the regulator benches. When Newton fails, ngspice takes the operating point
* from a transient of 10 us by default, less than the regulator needs to settle from its initial
* guess (at slow_cold a transient from zero reaches regulation by 20 us); 60 us lands on regulation.
.control
optran 1 1 1 100n 60u 0
.endc
