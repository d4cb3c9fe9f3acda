* hoist_core: the drawn core, the five analog leaf cells under one light shield
* SENSE and MID are pins so that benches and the model reach them on the
* extracted core.
.subckt hoist_core VDD VSS VREF IBIAS PRE_N EN CMP SENSE MID

xswitch PRE_N VREF SENSE hoist_switch
xarray SENSE VSS hoist_array
xcap SENSE VSS hoist_cap
xdivider VREF MID EN VSS hoist_divider
xcomparator MID SENSE EN IBIAS CMP VDD VSS hoist_comparator

.ends hoist_core
