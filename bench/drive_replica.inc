* Replicas of the transconductor's output devices give its drive into PG. The extracted cell
* renumbers its devices, so their channel currents cannot be saved by name; each replica sees
* the same gate, source and drain voltages through ideal copies, and loads nothing.
ereplica_prem replica_prem 0 xdut.xcore.xtc.prem 0 1
ereplica_pullup replica_pullup 0 xdut.xcore.xtc.pullup_bias 0 1
ereplica_vin replica_vin 0 vin 0 1
ereplica_pg replica_pg 0 xdut.xcore.pg 0 1

* pull-down, 30u/0.5u in 30 fingers; vreplica_down reads its current out of PG
vreplica_down replica_pg replica_down 0
xreplica_down replica_down replica_prem 0 0 sg13_hv_nmos w=30u l=0.5u ng=30

* pull-up, 12u/0.5u in 2 fingers; vreplica_up reads its current into PG
xreplica_up replica_up replica_pullup replica_vin replica_vin sg13_hv_pmos w=12u l=0.5u ng=2
vreplica_up replica_up replica_pg 0
