hoist-therm conversion: analog discharge from a real PRE_N edge, no clock
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/design/hoist_sensor.spice
.csparam fclk={fclk}

.control
set num_threads=1
let half = supply / 2
let stop_level = supply * 0.9
let low_level = supply * 0.1
echo "fclk = $&fclk"

save v(pre_n) v(cmp) v(xsensor.sense) v(vref)
stop when time > $&t_release when v(cmp) > $&stop_level
tran 1n 60m
meas tran release_run when v(pre_n)=$&half rise=1
meas tran cmp_run when v(cmp)=$&half rise=1 from=$&t_release
meas tran precharge_edge when v(pre_n)=$&low_level rise=1
meas tran sense_run find v(xsensor.sense) at=$&precharge_edge
meas tran vref_run find v(vref) at=$&precharge_edge
.endc
.end
