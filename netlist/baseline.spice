* baseline: class-A two-stage regulator for comparison, same pass array, divider and bias
.subckt baseline VIN VSS VOUT VREF IBIAS EN
xbias VIN VSS IBIAS EN ENA ENA_N RESTORE IB_EA IB_GS IB_TC bias
xamp VIN VSS VREF FB PG VOUT IB_EA ENA baseline_amp
xpass VIN PG VOUT pass_array
xdiv VOUT FB VSS divider
xcref VREF VSS cap_cmim w=36e-6 l=36e-6 m=1

* same wire estimates as crossldo where the nets are the same
xw_bias VIN VSS ENA ENA_N RESTORE IB_EA IB_GS IB_TC wires_bias
xw_amp VIN VSS VREF FB PG wires_error_amp
xw_pass VIN VSS PG VOUT FB wires_power
.ends baseline
