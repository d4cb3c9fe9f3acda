hoist-therm ripple: pulse width with a square ripple on VDD at four phases
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/design/hoist_core.spice

* CASES
* The ripple passes the supply's 10 ohm source impedance. Its phase moves
* by a quarter period a case against the release edge. The warmer case,
* clean and 1 C up, gives the local slope.
.csparam amplitude_clean=0
.csparam amplitude_phase0={ripple_vpp}
.csparam amplitude_phase1={ripple_vpp}
.csparam amplitude_phase2={ripple_vpp}
.csparam amplitude_phase3={ripple_vpp}
.csparam amplitude_warmer=0
.csparam delay_clean=0
.csparam delay_phase0=0
.csparam delay_phase1={0.25 / ripple_hz}
.csparam delay_phase2={0.5 / ripple_hz}
.csparam delay_phase3={0.75 / ripple_hz}
.csparam delay_warmer=0
.csparam step_clean=0
.csparam step_phase0=0
.csparam step_phase1=0
.csparam step_phase2=0
.csparam step_phase3=0
.csparam step_warmer=1

* A reset drops vectors made by let, so each case reads the csparams again.
.control
set num_threads=1
set celsius = $temp
foreach label clean phase0 phase1 phase2 phase3 warmer
  let amplitude = amplitude_$label
  let delay = delay_$label
  alterparam ripple_amp = $&amplitude
  alterparam ripple_delay = $&delay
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
