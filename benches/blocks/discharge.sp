hoist discharge of the sense node
.include corner.spice
.option gmin=1e-15
.option method=gear

.param vdd_v={corner_vdd}
.csparam vdd_min={vdd_min}
.csparam vdd_max={vdd_max}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd_v}
VREF vref_source 0 1.0
RREF vref_source vref 1k

* PRECHARGE PULSE
* The input idles high, so SENSE has leaked to 0 V when precharge starts at 0.1 us.
VIN in 0 pulse({vdd_v} 0 0.1u 1n 1n 3.2u 1)
xbuf in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2

* SENSE NODE
xswitch pre_n vref sense hoist_switch
xcap sense 0 hoist_cap
xarray sense 0 hoist_array
* Comparator input and wiring, an estimate until the core is drawn.
CCMP sense 0 5f

.control
set num_threads=1
save v(sense) v(vref) v(pre_n)

* CORNER
* Supply and temperature come from corner.spice. The stop time covers the
* slowest process at that temperature.
set vdd = "$&corner_vdd"
set celsius = "$&corner_temp"
set tstop = 100u
if corner_temp < 60
  set tstop = 2m
end
if corner_temp < 15
  set tstop = 30m
end
let tmax = $tstop / 5000
let supplies = vector(3)
let supplies[0] = vdd_min
let supplies[1] = corner_vdd
let supplies[2] = vdd_max

* RELEASE AT EACH SUPPLY
* Index 1 is vdd_min, 2 the corner's supply and 3 vdd_max.
* Injection is the step at release, with the leakage ramp from 2 to 12 ns after it
* extrapolated back to the release edge.
foreach index 1 2 3
  let supply = supplies[$index - 1]
  alterparam vdd_v = $&supply
  reset
  option temp = $celsius
  tran 0.1n 3.4u 0 1n
  let vdd_half = supply / 2
  meas tran t_fall when v(pre_n) = vdd_half fall=1
  meas tran t_release when v(pre_n) = vdd_half rise=1
  meas tran v_before find v(sense) at=3.3u
  meas tran vref_before find v(vref) at=3.3u
  let v_settled = v_before - 1e-4
  meas tran t_settle when v(sense) = v_settled rise=1
  let t_a = t_release + 2n
  let t_b = t_release + 12n
  meas tran v_a find v(sense) at=t_a
  meas tran v_b find v(sense) at=t_b
  let settle_ns = (t_settle - t_fall) * 1e9
  let precharge_mv = (vref_before - v_before) * 1e3
  let injection_mv = (v_a - 0.2 * (v_b - v_a) - v_before) * 1e3
  set settle_{$index} = "$&settle_ns"
  set precharge_{$index} = "$&precharge_mv"
  set injection_{$index} = "$&injection_mv"
  if $index = 2
    set precharge = "$&precharge_mv"
    set injection = "$&injection_mv"
  end
end

* DISCHARGE AT NOMINAL GMIN
alterparam vdd_v = $vdd
reset
option temp = $celsius
tran 1n $tstop 0 $&tmax
let vdd_half = $vdd / 2
meas tran t_release when v(pre_n) = vdd_half rise=1
meas tran t_mid when v(sense) = 0.5 fall=1
let width_us = (t_mid - t_release) * 1e6
set width = "$&width_us"

* DISCHARGE AT GMIN 1E-16
reset
option temp = $celsius
option gmin = 1e-16
tran 1n $tstop 0 $&tmax
let vdd_half = $vdd / 2
meas tran t_release_16 when v(pre_n) = vdd_half rise=1
meas tran t_mid_16 when v(sense) = 0.5 fall=1
let width_gmin16_us = (t_mid_16 - t_release_16) * 1e6
let gmin_shift_pct = (width_gmin16_us / $width - 1) * 100

let injection_shift = $injection_3 - $injection_1
echo "vdd_v = $vdd"
echo "temp_c = $celsius"
echo "settle_vddmax_ns = $settle_3"
echo "precharge_vddmax_mv = $precharge_3"
echo "precharge_mv = $precharge"
echo "injection_mv = $injection"
echo "injection_vddmin_mv = $injection_1"
echo "injection_vddmax_mv = $injection_3"
echo "injection_vdd_shift_mv = $&injection_shift"
echo "width_us = $width"
echo "width_gmin16_us = $&width_gmin16_us"
echo "gmin_shift_pct = $&gmin_shift_pct"
.endc
.end
