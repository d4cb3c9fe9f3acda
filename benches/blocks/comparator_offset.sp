hoist_comparator input offset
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
XMK ibias ref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* ENABLE
Ven in 0 {vsupply}
xbuf in 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* INPUTS
Vmid mid 0 0.5
Rmid mid inp 250k
Vsense sense 0 0.5
Rsense sense inm 1k

xcmp inp inm en ibias cmp vdda 0 hoist_comparator
xload cmp 0 0 vddd vddd loadout sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* The kit draws no mismatch unless corner.spice turns it on, and a sigma
* taken without it would be a number with no meaning.
if corner_mismatch = 0
  echo "comparator_offset: mismatch is off in corner.spice; run it with MISMATCH=1"
  quit 1
end
op
let temp_c = v(corner_temp)
let vdd_op = v(vdda)
set vdd = $&vdd_op
set temp_value = $&temp_c

* SAMPLES
* Each sample reloads the circuit under its own seed, so the kit draws new
* mismatch. INM is swept up through MID and CMP falls at the trip point, first
* in 0.1 mV steps and then in 2 uV steps around it, at the corner supply and at
* both supply limits.
set samples = 20
setplot const
let trips = vector(3*$samples)
let k = 0
while k < $samples
  let seed = 1000 + k
  setseed $&seed
  mc_source
  option temp=$temp_value
  save v(cmp)
  let j = 0
  foreach supply $vdd 1.62 1.98
    alter Vdda dc=$supply
    alter Vddd dc=$supply
    dc Vsense 0.47 0.53 0.0001
    let cmp_norm = v(cmp)/$supply
    meas dc coarse when cmp_norm=0.5 fall=1
    let start = coarse - 0.0002
    let stop = coarse + 0.0002
    dc Vsense $&start $&stop 0.000002
    let cmp_norm = v(cmp)/$supply
    meas dc fine when cmp_norm=0.5 fall=1
    let trips[3*k + j] = fine
    let j = j + 1
  end
  let offset_now = (0.5 - trips[3*k])*1e3
  let shift_now = (trips[3*k + 1] - trips[3*k + 2])*1e3
  echo "sample $&seed offset_mv $&offset_now vdd_shift_mv $&shift_now"
  let k = k + 1
end

* STATISTICS
let nominal = vector($samples)*0
let shifts = vector($samples)*0
let k = 0
while k < $samples
  let nominal[k] = trips[3*k]
  let shifts[k] = trips[3*k + 1] - trips[3*k + 2]
  let k = k + 1
end
let offsets = (0.5 - nominal)*1e3
let offset_mean_mv = mean(offsets)
let offset_sigma_mv = sqrt(mean((offsets - offset_mean_mv)^2)*$samples/($samples - 1))
let offset_vdd_shift_max_mv = vecmax(abs(shifts))*1e3
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_vdd_shift_max_mv = $&offset_vdd_shift_max_mv"
echo "samples = $samples"
.endc
.end
