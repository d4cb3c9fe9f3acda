hoist-therm supply: pulse width at vdd_min, vdd and vdd_max
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/design/hoist_core.spice

* CASES
* The warmer case, 1 C up at the nominal supply, gives the local slope.
.csparam level_low={vdd_min}
.csparam level_nominal={vdd}
.csparam level_high={vdd_max}
.csparam level_warmer={vdd}
.csparam step_low=0
.csparam step_nominal=0
.csparam step_high=0
.csparam step_warmer=1

* alterparam and reset set the supply, so the buffers' input swing follows
* it. A reset drops vectors made by let, so each case reads the csparams again.
.control
set num_threads=1
set celsius = $temp
foreach label low nominal high warmer
  let level = level_$label
  alterparam supply = $&level
  reset
  let case_temp = $celsius + step_$label
  option temp=$&case_temp
  let half = supply / 2
  let stop_level = supply * 0.9
  save v(pre_n) v(cmp)
  stop when time > $&t_release when v(cmp) > $&stop_level
  tran 1u 60m 0 1u
  meas tran release_$label when v(pre_n)=$&half rise=1
  meas tran cmp_$label when v(cmp)=$&half rise=1 from=$&t_release
  delete all
  destroy all
end
.endc
.end
