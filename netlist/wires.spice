* Estimated wire loads on the nets between blocks, one subcircuit a block.
* Each block's share goes when the regulator's rows simulate its extraction, which they do for the
* gain stage.
* Estimates: 0.1 fF/um to substrate on Metal2 and Metal3, routes read off the floorplan sketch.

.subckt wires_bias VIN VSS ENA ENA_N RESTORE IB_EA IB_GS IB_TC
* enable lines run to every block, about 300 um each
cw_ena ENA VSS 30f
cw_ena_n ENA_N VSS 30f
cw_restore RESTORE VSS 20f
* bias current lines, about 150 um each
cw_ib_ea IB_EA VSS 15f
cw_ib_gs IB_GS VSS 15f
cw_ib_tc IB_TC VSS 15f
.ends wires_bias

.subckt wires_error_amp VIN VSS VREF FB PG
cw_vref VREF VSS 15f
cw_fb FB VSS 15f
* PG from the amplifier to the array edge, 200 um
cw_pg PG VSS 20f
.ends wires_error_amp

.subckt wires_transconductor VIN VSS GS_P GS_N PG
cw_gs_p GS_P VSS 5f
cw_gs_n GS_N VSS 5f
cw_pg PG VSS 20f
.ends wires_transconductor

.subckt wires_power VIN VSS PG VOUT FB_DIV
* PG spine along 16 units, 400 um
cw_pg PG VSS 60f
* FB_DIV from the divider back to the amplifiers, 300 um
cw_fb_div FB_DIV VSS 30f
* VOUT bus, 400 um of wide Metal3
cw_vout VOUT VSS 200f
.ends wires_power
