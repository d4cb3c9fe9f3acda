hoist-therm trim: analog pulse widths at five temperatures for a two-point trim
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/design/hoist_core.spice
.csparam trim_t1={trim_t1}
.csparam trim_t2={trim_t2}
.csparam fclk={fclk}

.control
set num_threads=1
let half = supply / 2
let stop_level = supply * 0.9
echo "trim_t1 = $&trim_t1"
echo "trim_t2 = $&trim_t2"
echo "fclk = $&fclk"

foreach celsius 0 25 55 85 90
  reset
  option temp=$celsius
  save v(pre_n) v(cmp)
  stop when time > $&t_release when v(cmp) > $&stop_level
  tran 1u 60m 0 1u
  meas tran release_t$celsius when v(pre_n)=$&half rise=1
  meas tran cmp_t$celsius when v(cmp)=$&half rise=1 from=$&t_release
  delete all
  destroy all
end
.endc
.end
