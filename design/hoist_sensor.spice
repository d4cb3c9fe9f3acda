* hoist_sensor: the analog leaf cells joined, with estimated wire loads
.subckt hoist_sensor VDD VSS VREF IBIAS PRE_N EN CMP

xswitch PRE_N VREF SENSE hoist_switch
xarray SENSE VSS hoist_array
xcap SENSE VSS hoist_cap
xdivider VREF MID EN VSS hoist_divider
xcomparator MID SENSE EN IBIAS CMP VDD VSS hoist_comparator

* WIRE LOADS
* Estimates for routes of 50 to 150 um on met1/met2 at about 0.04 fF/um
* to substrate; they go once the core is drawn and extracted.
cwire_sense SENSE VSS 3f
cwire_mid MID VSS 4f
cwire_vref VREF VSS 6f
cwire_en EN VSS 6f
cwire_pre PRE_N VSS 2f
cwire_ibias IBIAS VSS 3f
cwire_cmp CMP VSS 3f

.ends hoist_sensor
