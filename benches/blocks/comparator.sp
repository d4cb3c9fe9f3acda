hoist_comparator block bench
.include corner.spice
.option gmin=1e-15

* CORNER
* Supply and temperature come from corner.spice. The temperature reaches
* .control as a node voltage.
.param vsupply={corner_vdd}
Vcorner corner_temp 0 {corner_temp}

* SUPPLIES
Vdda vdda 0 {vsupply}
Vddd vddd 0 {vsupply}

* BIAS SINK
Iref vddd ref 1u
XMR ref ref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMK sink ref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Vsink ibias sink 0

* ENABLE
* The dc value holds EN high for the operating point of the ac runs.
Ven in 0 dc {vsupply} pwl(0 0 4u 0 4.001u {vsupply})
xbuf in 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* INPUTS
Vmid mid 0 0.5
Rmid mid inp 250k
Vsense sense 0 dc 0.75 ac 1 pwl(0 1.0 10u 1.0 22u 0.4)
Rsense sense inm 1k

xcmp inp inm en ibias cmp vdda 0 hoist_comparator
xload cmp 0 0 vddd vddd loadout sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op
let temp_c = v(corner_temp)
let vdd_op = v(vdda)
set vdd = $&vdd_op
option temp=$&temp_c

* IDLE, ENABLE AND FAST RAMP (50 mV/us)
save v(inp) v(inm) v(cmp) v(xcmp.out) v(xcmp.x) i(vdda) i(vsink)
tran 2n 22u 0 5n
meas tran i_idle avg i(vdda) from=2u to=4u
meas tran i_sink avg i(vsink) from=2u to=4u
meas tran cmp_low find v(cmp) at=3.9u
meas tran i_on avg i(vdda) from=8u to=10u
let diff = v(inm) - v(inp)
meas tran t_cross when diff=0 fall=1
let cmp_norm = v(cmp)/$vdd
meas tran t_cmp when cmp_norm=0.5 rise=1 from=10u
let x_norm = v(xcmp.x)/$vdd
meas tran out_trip find v(xcmp.out) when x_norm=0.5 fall=1 from=10u
meas tran out_high find v(xcmp.out) at=22u
let cmp_high = v(cmp)/$vdd gt 0.5
meas tran enable_high max cmp_high from=4u to=10u
let kick = abs(v(inp) - 0.5)
meas tran inp_kick max kick from=4u to=10u
let i_on_ua = -i_on*1e6
let i_idle_na = -i_idle*1e9
let ibias_idle_na = i_sink*1e9
let cmp_idle = cmp_low/$vdd gt 0.5
let delay_fast_ns = (t_cmp - t_cross)*1e9
echo "i_on_ua = $&i_on_ua"
echo "i_idle_na = $&i_idle_na"
echo "ibias_idle_na = $&ibias_idle_na"
echo "cmp_idle = $&cmp_idle"
echo "delay_fast_ns = $&delay_fast_ns"
echo "out_high_v = $&out_high"
echo "out_trip_v = $&out_trip"
echo "enable_glitch = $&enable_high"
let inp_kick_mv = inp_kick*1e3
echo "inp_kick_mv = $&inp_kick_mv"

* FAST RAMP AT BOTH SUPPLY LIMITS
alter Vdda dc=1.62
alter Vddd dc=1.62
tran 2n 22u 0 5n
let diff = v(inm) - v(inp)
meas tran t_cross when diff=0 fall=1
let cmp_norm = v(cmp)/1.62
meas tran t_cmp when cmp_norm=0.5 rise=1 from=10u
let delay_vddmin_ns = (t_cmp - t_cross)*1e9
echo "delay_fast_vddmin_ns = $&delay_vddmin_ns"

alter Vdda dc=1.98
alter Vddd dc=1.98
tran 2n 22u 0 5n
let diff = v(inm) - v(inp)
meas tran t_cross when diff=0 fall=1
let cmp_norm = v(cmp)/1.98
meas tran t_cmp when cmp_norm=0.5 rise=1 from=10u
let delay_vddmax_ns = (t_cmp - t_cross)*1e9
echo "delay_fast_vddmax_ns = $&delay_vddmax_ns"
alter Vdda dc=$vdd
alter Vddd dc=$vdd

* SLOW RAMP (25 uV/us)
* SENSE steps from 1.0 V to 10 mV above MID after enable, and only the last
* 10 mV are ramped. The ramp is that slow throughout, so the comparator
* arrives there settled either way.
alter @Vsense[pwl] = [ 0 1.0 10u 1.0 11u 0.51 30u 0.51 430u 0.5 630u 0.495 ]
save v(inp) v(inm) v(cmp) v(vdda) v(xcmp.tail)
tran 0.1u 630u 0 0.2u
let diff = v(inm) - v(inp)
meas tran t_cross when diff=0 fall=1
let cmp_norm = v(cmp)/$vdd
meas tran t_cmp when cmp_norm=0.5 rise=1 from=30u
meas tran tail_v find v(xcmp.tail) at=$&t_cross
let vdd_low = 0.1*$vdd
let vdd_high = 0.9*$vdd
meas tran cmp_rise trig v(cmp) val=$&vdd_low rise=1 td=30u targ v(cmp) val=$&vdd_high rise=1 td=30u
let delay_slow_us = (t_cmp - t_cross)*1e6
let tail_vsd_v = $vdd - tail_v
let high = (cmp_norm gt 0.5)*(time gt 30u)
let n = length(high)
let steps = high[1,n-1] - high[0,n-2]
let chatter = mean(abs(steps))*(n-1)
let cmp_rise_ns = cmp_rise*1e9
echo "tail_vsd_v = $&tail_vsd_v"
echo "delay_slow_us = $&delay_slow_us"
echo "chatter = $&chatter"
echo "cmp_rise_slow_ns = $&cmp_rise_ns"

* INPUT CAPACITANCE
* Small-signal, with EN high and SENSE at mid-discharge, then at the crossing.
save i(vsense)
ac lin 1 100k 100k
let cin_inm_ff = -imag(i(vsense))/(2*pi*100e3)*1e15
echo "cin_inm_ff = $&cin_inm_ff"
alter Vsense dc=0.5
ac lin 1 100k 100k
let cin_cross_ff = -imag(i(vsense))/(2*pi*100e3)*1e15
echo "cin_inm_cross_ff = $&cin_cross_ff"
.endc
.end
