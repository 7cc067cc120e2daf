* crossldo_core: the regulator with the divider tap (FB_DIV) and the amplifier inputs (FB) apart
.subckt crossldo_core VIN VSS VOUT VREF IBIAS EN FB FB_DIV

* bias and enable
xbias VIN VSS IBIAS EN ENA ENA_N RESTORE IB_EA IB_GS IB_TC bias

* main path; VETO_DN and VETO_UP hold the fast path off against the error
xea VIN VSS VREF FB PG VOUT IB_EA ENA VETO_DN VETO_UP error_amp

* fast path
xgs VIN VSS FB VREF GS_P GS_N IB_GS RESTORE gain_stage
xtc VIN VSS GS_P GS_N PG IB_TC RESTORE ENA VETO_DN VETO_UP transconductor

* power stage
xpass VIN PG VOUT pass_array
xdiv VOUT FB_DIV VSS divider

* reference filter, 10 kohm outside
xcref VREF VSS cap_cmim w=36e-6 l=36e-6 m=1

* estimated wire loads, one group a block
xw_bias VIN VSS ENA ENA_N RESTORE IB_EA IB_GS IB_TC wires_bias
xw_ea VIN VSS VREF FB PG wires_error_amp
xw_tc VIN VSS GS_P GS_N PG wires_transconductor
xw_pass VIN VSS PG VOUT FB_DIV wires_power

.ends crossldo_core
