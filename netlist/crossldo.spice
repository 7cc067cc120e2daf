* crossldo: the regulator as delivered, FB tied to the divider tap
.subckt crossldo VIN VSS VOUT VREF IBIAS EN
xcore VIN VSS VOUT VREF IBIAS EN FB FB crossldo_core
.ends crossldo
