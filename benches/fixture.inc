* SUPPLY AND REFERENCE
* The supply pulse is a flat DC level unless a bench sets ripple_amp. Its
* period then stretches to a second, because every edge of an idle pulse
* source is still a breakpoint that cuts the time step.
.param supply={vdd} ripple_amp=0 ripple_delay=0
.param ripple_period={ripple_amp > 0 ? 1 / ripple_hz : 1}
vsupply vdd_source 0 pulse({supply - ripple_amp/2} {supply + ripple_amp/2} {ripple_delay} 2n 2n {ripple_period/2 - 2n} {ripple_period})
rsupply vdd_source VDD 10
vground VSS 0 0
vreference vref_source 0 {vref}
rreference vref_source VREF 1k

* BIAS SINK
* Kit nfets mirror an off-chip 1 uA reference, which has its own supply so
* that its current is not booked to VDD.
vbench bench_supply 0 1.8
ireference bench_supply sink_gate {ibias}
xsink_diode sink_gate sink_gate VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeter_bias IBIAS sink_drain 0
xsink sink_drain sink_gate VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SENSOR AND ITS LOAD
* vmeter books the sensor's own supply current apart from the drivers.
vmeter VDD sensor_vdd 0
xcore sensor_vdd VSS VREF IBIAS PRE_N EN CMP SENSE MID hoist_core
xcmp_load CMP VSS VSS VDD VDD cmp_buffered sky130_fd_sc_hd__buf_1
