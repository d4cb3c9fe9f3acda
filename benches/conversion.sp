hoist-therm conversion: analog discharge from a real PRE_N edge, no clock
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/design/hoist_core.spice
.csparam fclk={fclk}

.control
set num_threads=1
let half = supply / 2
let stop_level = supply * 0.9
echo "fclk = $&fclk"

save v(pre_n) v(cmp) v(sense) v(vref)
stop when time > $&t_release when v(cmp) > $&stop_level
tran 1u 200m 0 1u
meas tran release_run when v(pre_n)=$&half rise=1
meas tran cmp_run when v(cmp)=$&half rise=1 from=$&t_release
* 5 ns ahead of release, before the buffer's edge kicks VREF and SENSE
let settled = release_run - 5e-9
meas tran sense_run find v(sense) at=$&settled
meas tran vref_run find v(vref) at=$&settled
.endc
.end
