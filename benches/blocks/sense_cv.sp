hoist sense node capacitance against voltage
.include corner.spice
.option gmin=1e-15

.param vdd_v={corner_vdd}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd_v}
VREF vref_source 0 1.0
RREF vref_source vref 1k

* SWITCH HELD OFF
RIN vdd in 1k
xbuf in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2

* SENSE NODE
* VSENSE sets the bias and carries the 1 V small signal.
VSENSE sense 0 dc 1.0 ac 1
xswitch pre_n vref sense hoist_switch
xcap sense 0 hoist_cap
xarray sense 0 hoist_array
* Wiring estimate of the schematic; make layout prints the drawn figure.
CWIRE sense 0 3f

* COMPARATOR, ENABLED
* Its input pair is a large share of the node. MID comes from 0.5 V through
* the divider's Thevenin resistance, and a kit nfet mirror sinks IBIAS.
VMID mid_source 0 0.5
RMID mid_source mid 250k
xenable vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
IREF vdd sink_gate 1u
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink ibias sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomparator mid sense en ibias cmp vdd 0 hoist_comparator
xload cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(VSENSE)

* CORNER
* Supply and temperature come from corner.spice.
set vdd = "$&corner_vdd"
set celsius = "$&corner_temp"
option temp = $celsius

* C(V) BY SMALL SIGNAL AT EACH BIAS
* 51 biases from 0.5 to 1.0 V, integrated by the trapezoid rule into Q.
let steps = 50
let bias = vector(steps + 1) * 0.01 + 0.5
let cap_ff = bias * 0
let q_fc = 0
let k = 0
while k <= steps
  let v = bias[k]
  alter VSENSE dc = $&v
  ac lin 1 100k 100k
  let c = -imag(i(VSENSE)) / (2 * pi * 100e3) * 1e15
  let cap_ff[k] = c
  if k > 0
    let q_fc = q_fc + (cap_ff[k] + cap_ff[k - 1]) / 2 * 0.01
  end
  let k = k + 1
end

* TABLE FOR THE MODEL
* The loop's vectors sit in the const plot. A new plot takes v_sense as its scale.
setplot new
let v_sense = const.bias
let c_sense_ff = const.cap_ff
wrdata cv.txt c_sense_ff

let c_0v5 = c_sense_ff[0]
let c_0v75 = c_sense_ff[25]
let c_1v0 = c_sense_ff[50]
let c_avg = q_fc / 0.5
echo "vdd_v = $vdd"
echo "temp_c = $celsius"
echo "c_0v5_ff = $&c_0v5"
echo "c_0v75_ff = $&c_0v75"
echo "c_1v0_ff = $&c_1v0"
echo "q_1v0_0v5_fc = $&q_fc"
echo "c_avg_ff = $&c_avg"
.endc
.end
