hoist_divider block bench
.include corner.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 noinit

.param vdd=1.8

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
vsrc ref 0 1.0
rsrc ref vref 1k

* ENABLE
* EN is high from 1 us to 2 us.
vin in 0 pulse(0 {vdd} 1u 1n 1n 999n 10u)
xbuf in vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut vref mid en vss hoist_divider
* Comparator gate (5 fF) and wire (5 fF) estimate, until the comparator is placed here.
cload mid vss 10f

.control
set num_threads=1

* CORNER SETTINGS
* Supply and temperature come from corner.spice.
set ctemp = "$&corner_temp"
set cvdd = "$&corner_vdd"

* CASES
* 1 corner, 2 at 0 C, 3 at 90 C, 4 and 5 at the VDD limits
foreach case 1 2 3 4 5
  set tcase = $ctemp
  set supply = $cvdd
  if $case = 2
    set tcase = 0
  end
  if $case = 3
    set tcase = 90
  end
  if $case = 4
    set supply = 1.62
  end
  if $case = 5
    set supply = 1.98
  end
  alterparam vdd=$supply
  reset
  option temp=$tcase
  save v(mid) v(vref) v(en) v(xdut.foot) i(vsrc)
  tran 0.1n 4u 0 0.5n

  meas tran vmid avg v(mid) from=1.8u to=1.99u
  meas tran vpin avg v(vref) from=1.8u to=1.99u
  meas tran vfoot avg v(xdut.foot) from=1.8u to=1.99u
  meas tran ion avg i(vsrc) from=1.8u to=1.99u
  * MID needs about 1 us to recharge to VREF after EN falls.
  meas tran iidle avg i(vsrc) from=3.5u to=4u
  let half = $supply / 2
  meas tran ten when v(en)=$&half rise=1
  let ratio = vmid / vpin

  * Settling ends at the last sample outside 0.1% of the final MID
  let outside = abs(v(mid) - vmid) gt 0.001 * vmid
  let window = (time gt ten) and (time lt 1.99u)
  let tlast = vecmax(outside * window * time)
  let settle = tlast - ten
end

* RESULTS
* Plots tran1 to tran5 hold the five cases in order. The figures go to a new plot.
setplot new
set numdgt=7
let ratio = tran1.ratio
let ratio_error_pct = (ratio / 0.5 - 1) * 100
let ratio_0c = tran2.ratio
let ratio_90c = tran3.ratio
let ratio_vdd_shift_ppm = (tran5.ratio - tran4.ratio) / tran4.ratio * 1e6
let settle_ns = tran1.settle * 1e9
let i_on_ua = -tran1.ion * 1e6
let i_idle_pa = -tran1.iidle * 1e12
let r_total_kohm = (tran1.vpin - tran1.vfoot) / (-tran1.ion) / 1e3
print ratio ratio_error_pct ratio_0c ratio_90c ratio_vdd_shift_ppm
print settle_ns i_on_ua i_idle_pa r_total_kohm
.endc
.end
