hoist-therm power: analog energy of one conversion and power in idle
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/design/hoist_core.spice
.csparam rate_hz={rate_hz}
.csparam t_start={t_start}

* The sensor's own supply current passes vmeter, and VREF's passes
* rreference. EN stays high to the comparator edge, where the logic drops
* it within four clock periods, which are left out.
.control
set num_threads=1
echo "rate_hz = $&rate_hz"

let half = supply / 2
let stop_level = supply * 0.9
save v(pre_n) v(cmp) v(sensor_vdd) v(vref) i(vmeter) i(vreference) i(vmeter_bias)
stop when time > $&t_release when v(cmp) > $&stop_level
tran 1u 60m 0 1u
meas tran release_run when v(pre_n)=$&half rise=1
meas tran cmp_run when v(cmp)=$&half rise=1 from=$&t_release
let drawn = v(sensor_vdd) * i(vmeter) - v(vref) * i(vreference)
meas tran energy integ drawn from=$&t_start to=$&cmp_run
echo "energy_conversion = $&energy"
let busy = cmp_run - t_start
echo "time_conversion = $&busy"
delete all
destroy all

* IDLE
* Precharge is moved past the window, so EN and PRE_N stay idle throughout.
alterparam t_start = 1
reset
save v(sensor_vdd) v(vref) i(vmeter) i(vreference) i(vmeter_bias)
tran 1u 1m
let drawn = v(sensor_vdd) * i(vmeter) - v(vref) * i(vreference)
let vref_current = -i(vreference)
meas tran idle_power avg drawn from=0.5m to=1m
meas tran idle_vdd avg i(vmeter) from=0.5m to=1m
meas tran idle_vref avg vref_current from=0.5m to=1m
meas tran idle_bias avg i(vmeter_bias) from=0.5m to=1m
echo "power_idle = $&idle_power"
echo "idle_vdd_current = $&idle_vdd"
echo "idle_vref_current = $&idle_vref"
echo "idle_bias_current = $&idle_bias"
.endc
.end
