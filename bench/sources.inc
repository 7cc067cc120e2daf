* Regulator bench sources: VIN behind 0.1 ohm, VREF behind 10 kohm, IBIAS as a Norton source.
* Each deck sets supply_ac, the AC stimulus on the supply (1 in the PSRR bench).
vsupply supply 0 dc {vdd} ac {supply_ac}
rsupply supply vin 0.1
vreference reference 0 0.4
rreference reference vref 10k
ibias 0 ibias 2u
rbias ibias 0 20meg
cbias ibias 0 0.5p
