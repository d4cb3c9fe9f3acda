hoist-therm model: block parameters and transistor transients of the core
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/design/hoist_core.spice
.csparam vref={vref}
.csparam fclk={fclk}
.csparam mismatch_switch={MC_MM_SWITCH}

* SENSE FORCING
* rforce is open (1e18 Ohm, below 1 aA) for the core's own discharge and is
* altered to 1 Ohm while vforce sets SENSE for the block measurements. A
* second core would draw its own mismatch, so the same instance serves both.
vforce force 0 dc 0 ac 1 pwl(0 0 1 0)
rforce force SENSE 1e18

.control
set num_threads=1
set noaskquit
let half = supply / 2
let stop_level = supply * 0.9
option temp=$&model_temp
echo "model_temp_c = $&model_temp"
echo "supply_v = $&supply"
echo "fclk = $&fclk"
echo "mismatch_switch = $&mismatch_switch"

* CORE TRANSIENTS
* A real PRE_N edge through the kit buffer and no clock, as the conversion
* bench runs it. The run's own temperature comes first, and its SENSE is read
* 2 ns after release, once the edge's kick has settled and before 0.1 mV of
* discharge at the fastest corner. A run without mismatch also times the core
* at 0 and 90 C, the ends of the model's sweep. Each transient starts from a
* reset, or its stop would set the release breakpoint in the last run's past.
let pass = 0
foreach celsius $&model_temp 0 90
  let own = pass = 0
  let extra = (mismatch_switch = 0) & ($celsius ne model_temp)
  if own | extra
    reset
    option temp=$celsius
    save v(pre_n) v(cmp) v(sense) v(vref)
    stop when time > $&t_release when v(cmp) > $&stop_level
    tran 1u 200m 0 1u
    meas tran release_t when v(pre_n)=$&half rise=1
    meas tran cmp_t when v(cmp)=$&half rise=1 from=$&t_release
    let width = cmp_t - release_t
    echo "width $celsius $&width"
    if own
      let settled = release_t - 5e-9
      let after = release_t + 2e-9
      meas tran vref_release_v find v(vref) at=$&settled
      meas tran sense_release_v find v(sense) at=$&after
    end
    delete all
    destroy all
  end
  let pass = pass + 1
end

* SENSE FORCED FROM HERE ON
* EN is held high and PRE_N high, through the dc value for operating points
* and sweeps and through the waveform for the ramps. The precharge pulse must
* go from the ramps too, or the switch drags VREF and MID while they cross.
alter rforce = 1
alter @ven_input[dc] = $&supply
alter @ven_input[pwl] = [ 0 $&supply 1 $&supply ]
alter @vpre_input[pwl] = [ 0 $&supply 1 $&supply ]

* BLOCKS AGAINST TEMPERATURE
* Vectors of an analysis go with its plot, so values that outlive it are
* passed on as strings. .noise gives wrong results under KLU, so Sparse is
* forced.
option sparse
let trips = vector(4)
let k = 0
foreach celsius 0 30 60 90
  option temp=$celsius

  * comparator trip point
  * CMP falls as SENSE rises through MID. A 2 mV sweep finds the trip and a
  * 40 uV sweep around it sets it.
  let sweep_low = vref / 2 - 0.05
  let sweep_high = vref / 2 + 0.05
  save v(cmp) v(mid)
  dc vforce $&sweep_low $&sweep_high 2m
  let cmp_norm = v(cmp) / supply
  meas dc coarse when cmp_norm=0.5 fall=1
  let fine_low = coarse - 2m
  let fine_high = coarse + 2m
  dc vforce $&fine_low $&fine_high 40u
  let cmp_norm = v(cmp) / supply
  meas dc trip_v when cmp_norm=0.5 fall=1
  meas dc mid_v find v(mid) at=$&trip_v
  echo "trip $celsius $&trip_v $&mid_v"
  set trip = "$&trip_v"
  destroy all
  let trip_v = $trip
  let trips[k] = trip_v

  * sense capacitance against voltage
  * Small signal at 1 kHz, slow enough for the comparator's full gain, so the
  * input pair's Miller charge near the trip is in C(V). That peak is a few mV
  * wide, so the step is 1 mV up to 20 mV above the trip and 5 mV beyond.
  save i(vforce) v(force)
  let bias = trip_v - 0.01
  let step = 1m
  while bias < vref + 0.03 + 1u
    alter vforce dc = $&bias
    ac lin 1 1k 1k
    let cap = -imag(i(vforce)) / (2 * pi * 1e3)
    echo "cap $celsius $&bias $&cap"
    destroy all
    if bias > trip_v + 0.0195
      let step = 5m
    end
    let bias = bias + step
  end

  * discharge slope at the trip
  * The capacitance 20 mV above the trip leaves out the comparator's Miller peak.
  let bias = trip_v + 0.02
  alter vforce dc = $&bias
  ac lin 1 1k 1k
  let cap = -imag(i(vforce)) / (2 * pi * 1e3)
  set cap_above_trip = "$&cap"
  destroy all
  alter vforce dc = $&trip_v
  op
  let slope = -i(vforce) / $cap_above_trip
  set slope_here = "$&slope"
  destroy all

  * comparator delay against slope
  * Five ramps from a sixteenth to 16 times this temperature's own slope,
  * which covers the slopes of the neighbouring grid temperatures. Each starts
  * 40 mV above the trip from its own operating point and ends 20 mV below
  * it. A run stops only once SENSE is 10 mV past the trip, because on a slow
  * ramp CMP can rise a few uV before the DC trip and the crossing must still
  * be read.
  let slope = $slope_here / 16
  let ramp_start = trip_v + 0.04
  let ramp_end = trip_v - 0.02
  let sense_past = trip_v - 0.01
  save v(sense) v(cmp)
  let j = 0
  while j < 5
    let ramp_time = 0.06 / slope
    let step = ramp_time / 500
    let tstop = 2 * ramp_time + 5u
    alter vforce dc = $&ramp_start
    alter @vforce[pwl] = [ 0 $&ramp_start $&ramp_time $&ramp_end ]
    stop when v(cmp) > $&stop_level when v(sense) < $&sense_past
    tran $&step $&tstop 0 $&step
    meas tran cross_t when v(sense)=$&trip_v fall=1
    meas tran edge_t when v(cmp)=$&half rise=1
    let delay = edge_t - cross_t
    echo "ramp $celsius $&slope $&delay"
    delete all
    destroy all
    let slope = slope * 4
    let j = j + 1
  end

  * noise at the trip
  * Input-referred comparator noise over its own bandwidth (output noise over
  * the low-frequency gain).
  alter vforce dc = $&trip_v
  noise v(cmp) vforce dec 10 10 10g
  setplot noise1
  let gain = abs(onoise_spectrum[0] / inoise_spectrum[0])
  set gain_low = "$&gain"
  setplot noise2
  let comparator_noise = onoise_total / $gain_low
  echo "noise $celsius $gain_low $&comparator_noise"
  destroy all

  let k = k + 1
end

* ARRAY CURRENT AGAINST VOLTAGE AND TEMPERATURE
* PRE_N stays high, so the switch's own leakage is in i(vforce).
let grid_low = vecmin(trips) - 0.03
let grid_high = vref + 0.03
save i(vforce) v(force)
foreach celsius 0 10 20 30 40 50 60 70 80 90
  option temp=$celsius
  dc vforce $&grid_low $&grid_high 20m
  let bias = v(force)
  let current = -i(vforce)
  let k = 0
  while k < length(bias)
    let v_now = bias[k]
    let i_now = current[k]
    echo "leak $celsius $&v_now $&i_now"
    let k = k + 1
  end
  destroy all
end
.endc
.end
