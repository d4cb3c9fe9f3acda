hoist-therm resolution: analog pulse widths at 90 and 91 C
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/design/hoist_core.spice
.csparam fclk={fclk}

.control
set num_threads=1
let half = supply / 2
let stop_level = supply * 0.9
echo "fclk = $&fclk"

foreach celsius 90 91
  reset
  option temp=$celsius
  save v(pre_n) v(cmp) v(mid) v(vref)
  stop when time > $&t_release when v(cmp) > $&stop_level
  tran 1u 60m 0 1u
  meas tran release_t$celsius when v(pre_n)=$&half rise=1
  meas tran cmp_t$celsius when v(cmp)=$&half rise=1 from=$&t_release
* MID and VREF 5 ns ahead of release, with the divider settled
  let settled = release_t$celsius - 5e-9
  meas tran mid_t$celsius find v(mid) at=$&settled
  meas tran vref_t$celsius find v(vref) at=$&settled
  delete all
  destroy all
end
.endc
.end
