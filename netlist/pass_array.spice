* pass_array: written by netlist/make_pass_array.py, do not edit
.subckt pass_array VIN PG VOUT
xunit0 VIN PG VOUT pass_unit
xunit1 VIN PG VOUT pass_unit
xunit2 VIN PG VOUT pass_unit
xunit3 VIN PG VOUT pass_unit
xunit4 VIN PG VOUT pass_unit
xunit5 VIN PG VOUT pass_unit
xunit6 VIN PG VOUT pass_unit
xunit7 VIN PG VOUT pass_unit
xunit8 VIN PG VOUT pass_unit
xunit9 VIN PG VOUT pass_unit
xunit10 VIN PG VOUT pass_unit
xunit11 VIN PG VOUT pass_unit
xunit12 VIN PG VOUT pass_unit
xunit13 VIN PG VOUT pass_unit
xunit14 VIN PG VOUT pass_unit
xunit15 VIN PG VOUT pass_unit
.ends pass_array
