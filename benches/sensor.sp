hoist-therm sensor: whole sensor co-simulated with its logic
.include $ROOT/benches/fixture.inc
.include $ROOT/design/hoist_core.spice
.param supply={vdd}
.csparam fclk={fclk}
.csparam supply={supply}

* CLOCK
* The clock reaches only the logic's model, as an event-driven digital source,
* and no analog node sees it. Every analog pin keeps a real edge through a
* source impedance: PRE_N and EN through kit buffers, CMP into a kit cell
* input, reset and request through 50 Ohm, VREF and the supply through their
* resistors.
aclock clock_control d_clock clock_model
vclock_control clock_control 0 0
.model clock_model d_osc cntl_array=[-1 1] freq_array=[{fclk} {fclk}] duty_cycle=0.5
+ init_phase=180 rise_delay=1p fall_delay=1p

* STEP MARKS
* d_cosim cannot step back in time. An analog step that ends over 1 ns past a
* clock edge where the logic's outputs change is cut back, and a rejected retry
* then lands before the logic's time (an Icarus time reversal). A second
* oscillator 0.5 ns behind the clock puts a breakpoint after each rising edge,
* except while SENSE discharges with EN high and CMP low.
amark_clock clock_control d_mark_clock mark_clock_model
.model mark_clock_model d_osc cntl_array=[-1 1] freq_array=[{fclk} {fclk}] duty_cycle=0.5
+ init_phase={180 - 360 * 0.5n * fclk} rise_delay=1p fall_delay=1p
aquiet [d_pre_n d_en ~d_cmp] d_quiet mark_and
amark [d_mark_clock ~d_quiet] d_mark mark_and
.model mark_and d_and rise_delay=1p fall_delay=1p
abridge_mark [d_mark] [mark_level] mark_bridge
.model mark_bridge dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
rmark mark_level 0 1meg

* RESET AND REQUEST
vreset reset_source 0 pwl(0 0 200n 0 201n {supply})
rreset reset_source reset_pin 50
vrequest request_source 0 pwl(0 0 500n 0 501n {supply} 1u {supply} 1.001u 0)
rrequest request_source request_pin 50

* LOGIC
* The bridges stand at the logic's pins only. PRE_N and EN reach the
* analog cells through kit buffers, and CMP through a kit cell input.
abridge_in [cmp_buffered request_pin reset_pin] [d_cmp d_request d_reset] to_digital
* One threshold, because a band between in_low and in_high reaches the
* logic as x, and 0-x-1 gives two posedges a clock period.
.model to_digital adc_bridge in_low={0.5 * supply} in_high={0.5 * supply}
alogic [d_cmp d_request d_reset d_clock]
+ [d_error d_overflow d_busy d_valid
+  d_bit19 d_bit18 d_bit17 d_bit16 d_bit15 d_bit14 d_bit13 d_bit12 d_bit11 d_bit10
+  d_bit9 d_bit8 d_bit7 d_bit6 d_bit5 d_bit4 d_bit3 d_bit2 d_bit1 d_bit0
+  d_en d_pre_n] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hoist_cosim.vvp"] delay=1n
abridge_out [d_pre_n d_en] [pre_logic en_logic] to_analog
.model to_analog dac_bridge out_low=0 out_high={supply} t_rise=0.2n t_fall=0.2n
xpre_buffer pre_logic VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_2
xen_buffer en_logic VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2

* OUTPUTS FOR THE MEASUREMENT
abridge_flags [d_valid d_busy d_error d_overflow
+  d_bit0 d_bit1 d_bit2 d_bit3 d_bit4 d_bit5 d_bit6 d_bit7 d_bit8 d_bit9
+  d_bit10 d_bit11 d_bit12 d_bit13 d_bit14 d_bit15 d_bit16 d_bit17 d_bit18 d_bit19]
+ [valid busy error overflow
+  bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9
+  bit10 bit11 bit12 bit13 bit14 bit15 bit16 bit17 bit18 bit19] to_analog

.control
set num_threads=1
let half = supply / 2
let stop_level = supply * 0.9
echo "fclk = $&fclk"
echo "supply = $&supply"

* The run ends once valid is up and busy has dropped again. The step cap keeps
* the discharge smooth between marks, and only the measured nodes are kept.
let low_level = supply * 0.1
save v(request_pin) v(pre_n) v(cmp) v(sense) v(vref) v(valid) v(busy) v(error) v(overflow)
save v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5) v(bit6) v(bit7) v(bit8) v(bit9)
save v(bit10) v(bit11) v(bit12) v(bit13) v(bit14) v(bit15) v(bit16) v(bit17) v(bit18) v(bit19)
stop when v(valid) > $&stop_level when v(busy) < $&low_level
tran 1n 60m 0 50n
meas tran request_run when v(request_pin)=$&half rise=1
meas tran release_run when v(pre_n)=$&half rise=1 from=600n
meas tran cmp_run when v(cmp)=$&half rise=1 from=$&release_run
meas tran valid_run when v(valid)=$&half rise=1
* 5 ns ahead of release, before the buffer's edge kicks VREF and SENSE
let settled = release_run - 5e-9
meas tran sense_run find v(sense) at=$&settled
meas tran vref_run find v(vref) at=$&settled
let tail = length(time) - 1
let final_valid = v(valid)[tail]
let final_error = v(error)[tail]
let final_overflow = v(overflow)[tail]
echo "valid_level = $&final_valid"
echo "error_level = $&final_error"
echo "overflow_level = $&final_overflow"
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let level = v(bit$bit)[tail]
  echo "bit_$bit = $&level"
end
.endc
.end
