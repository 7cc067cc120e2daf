* IBIAS at 2 uA into the pin. A first run finds the pin voltage, and the Norton current is raised by
* what its 20 Mohm shunt takes there; the deck's own .control then runs again and reads $inorton.
.control
set num_threads=1
tran 10n 20u
meas tran vbias_first avg v(ibias) from=18u to=20u
let inorton = 2e-6 + vbias_first/@rbias[resistance]
alter @ibias[dc] = inorton
set inorton = $&inorton
.endc
