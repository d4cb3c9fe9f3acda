Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the requirements and the plan alone. A second review of the plan added case S1, and a third, of the drawn core, the model and the logic's flow and power, added cases D1 to D5. A fourth review, of a ratio mode for a one-point trim, added cases E1 to E5, and the mode was not built. A fifth, of the one-point trim from a common intercept and of the co-simulation clock, added cases F1 to F4. A sixth, of the logic's clock split for power and of the compact core and its LEF, added cases K1 to K7. A seventh read the landed one-point trim and co-simulation clock and recomputed their figures from the committed tables (cases G1 to G5), and an eighth read the plan's sections on the transistor intercept and on the interface and power over temperature (cases H3 to H5). Every number in the failing cases is a hand estimate from that reading. The last column names the run that covered each case when it was closed, with its figures at that time. The current figures are in doc/datasheet.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - Power at tt, 27 C, 20 conversions a second. A clock gate and request flops on the free-running 20 MHz clock, with its net and a tree buffer, take 2.7 to 3.5 uW before any conversion.
     - high
     - Only the dlclkp's CLK pin sees the free-running clock. req clocks a flag flop (D on rst_n), which opens the gate, and every other flop sits behind it (rtl/hoist_logic.sv). Since K1 the first gate is an or2_1 instead.
     - Row power (bench power, tt, 27 C, extracted core and routed logic): 2.27 uW, of which the logic is 2.17 uW and 1.21 uW of that is idle (the clock gate's internal power 0.52 uW and the 10.7 fF clk wire 0.69 uW). The logic bench sweeps the req edge over the whole clock period in 0.5 ns steps, 101 cases, each one clean conversion.
   * - R2
     - Default switching activity carries 20 MHz through the clock gate and reports about 30 uW for the counter.
     - high
     - Logic activity comes from a gate-level simulation of the routed netlist: one conversion of the power bench's own count and an idle window, composed into a 50 ms frame. The power bench prints analog_uw and logic_uw apart.
     - Row power: analog 0.091 uW, logic 2.17 uW (58.0 uW over the 848.6 us conversion, 1.21 uW idle). ``flow/logic_power.py`` fails if a net is left without activity from the simulation.
   * - R3
     - Precharge at ss, 0 C, 1.98 V. With its body at VDD the switch threshold exceeds its 1.0 V drive, so SENSE never reaches VREF and the pulse reads hot with no flag.
     - high
     - The switch sits in its own n-well tied to VREF and precharges for 64 cycles.
     - Row precharge_slow (bench conversion, ss, 0 C): 0.001 mV. The discharge block bench at ss, 0 C and 1.98 V settles SENSE to 0.1 mV in 234 ns.
   * - R4
     - Model agreement. The array drains and the comparator input are a large and voltage-dependent share of SENSE, so a model that uses the MIM value alone misses 3%.
     - high
     - A block bench measures C(V) of the whole SENSE node with the comparator attached. The whole node is 400 fF at tt, of which the MIM is 89 fF and the comparator about 115 fF.
     - Block bench sense_cv. Row model_agreement: the model bench measures C(V) of the whole SENSE node on the extracted core at 1 kHz, and the model's pulse is within 0.21% of the transistors' at ff, 90 C and within 0.04% at 0 and 25 C at every corner (``signoff sim signoff/hoist_therm.toml model --samples 0``).
   * - R5
     - ngspice's default gmin across each drain junction exceeds the real leakage at ss, 0 C and shortens the pulse by a third.
     - high
     - Every run sets gmin=1e-15, and the array is four wide devices with shared drains.
     - Block bench discharge at ss, 0 C: the width moves by 0.013% when gmin drops to 1e-16.
   * - R6
     - After an idle gap MID sits at VREF and SENSE at 0 V, so CMP is high during early precharge. A stop armed from the request ends every conversion at count 0.
     - medium
     - The stop is armed only from release, and error is set if CMP is high in either of the first two synchronised samples after it. The first cut read a sample taken a period before release, and the logic bench caught it (doc/failures.rst).
     - Rows flags_typ and flags_hot (bench sensor) show clean finishes. Row logic_bench: twelve cases with CMP high through precharge, falling from 63 periods to 1 ns before release, all with a normal count and no flag. The planted fault stop_armed_early, which reads the sample before release again, fails 9 checks.
   * - R7
     - A standard-threshold pfet pair leaves the tail almost no headroom at ss, 0 C, 1.62 V.
     - medium
     - The pair is pfet_01v8_lvt in weak inversion with its n-well on the common source.
     - Block bench comparator: tail VSD 0.58 V at ss, 0 C, 1.62 V. The OTA high level of 0.69 V clears the gain stage's 0.50 V trip at ff, 90 C, 1.98 V.
   * - R8
     - If EN pulls the mirror gate up while the bias leg stays closed, the external sink draws 1 uA in idle.
     - medium
     - EN opens the bias diode's leg in series, so IBIAS falls to VSS.
     - Bench power: 0.24 pA into the sink in idle, tt, 27 C.
   * - R9
     - Resolution at ff, 90 C with only 60 counts prints exactly 0.5 C a count.
     - medium
     - At least 100 counts at ff, 90 C, with the figure taken from analog widths at 90 and 91 C.
     - Row resolution: 0.084 C a count with 292 counts at ff, 90 C.
   * - R10
     - A co-simulated conversion at ss, 0 C is 600,000 clock periods and runs past the time limit.
     - medium
     - The conversion bench runs the discharge with no clock and adds the logic's fixed cycles.
     - Row conversion_time: 11.43 ms. CPU times are recorded in the README.
   * - R11
     - The OTA output slews about 1 V at 1 uA, so the comparator delay at ff, 90 C is 80 to 155 ns, and a step input reads another delay than the ramp.
     - medium
     - The gain stage trips low on the OTA output, and the block bench measures delay on the real ramp.
     - Block bench comparator: 50 ns at 50 mV/us at ff, 90 C, 0.3% of the 14.6 us pulse, on the schematic. On the extracted core the model bench reads 210 ns from the trip crossing to CMP at the ramp's own slope at ff, 90 C, 1.3% of the 16.07 us pulse. The model adds that delay, and row model_agreement holds there at 0.21%.
   * - R12
     - The locked rows cause 320 to 590 ngspice runs, and faults rerun their rows at every corner.
     - medium
     - Four wide array devices, only measured nodes saved, the fault aimed at the conversion bench.
     - CI wall time, printed by .ci/run.
   * - S1
     - Light from the scene adds photocurrent to the timed leakage. At about 1 W/m2 on 400 um of shared drains the extra current is about 16 pA, as large as the array's leakage at ss, 0 C. Every bench runs dark, so every row passes.
     - high
     - The drawn core must carry a continuous VSS metal shield over the array and switch, overlapping well past their edges, and an n-well ring around them to collect stray carriers, both inside hoist_core's DRC, LVS and extraction.
     - The drawn core has a met5 plate on VSS over the sensing group, the SENSE strap and the comparator, at least 10 um past every diffusion of the array and the switch, and a closed n-well ring on VDD around both. ``layout/shield_check.py``, run by ``make layout``, checks both on the GDS, and its tests cover a passing layout, a diffusion inside the margin, a broken ring and a missing layer. Light is not simulated. We estimate the photocurrent left under the plate at 1% of the unshielded 16 pA, from light scattered under the overhang and carriers from the lit substrate that cross the ring. The conversion bench on the extracted core at ss, 0 C gave 12.94 ms with 0.16 pA added on SENSE against 13.06 ms dark, a reading 0.12 C hot. With 1.6 pA it gave 11.99 ms (1.1 C), and unshielded with 16 pA 6.91 ms (8.3 C).
   * - D1
     - Model agreement on the drawn core. The drawn SENSE node adds 45 to 75 fF of wiring that the schematic lacks, so a model fed from leaf benches reads every pulse 10 to 17% short.
     - high
     - SENSE and MID are labelled pins of hoist_core, and the model will take C(V), I(V, T), offset and delay from the extracted core through them.
     - ``make layout`` prints 47.2 fF of wiring on SENSE and 18.2 fF on MID from the extraction, against 402 fF for the whole node in the schematic's sense_cv bench at tt. The extracted pulse at tt, 27 C is 12.6% longer than the schematic's (844.9 against 750.1 us, bench sensor). The model bench takes C(V), I(V, T), injection, offset and delay through the SENSE and MID pins of the extracted core in one deck, and row model_agreement reads 0.21% at worst (ff, 90 C).
   * - D2
     - Planted faults once the core has its layout key. A schematic slip leaves the drawn core unchanged, so the array fault is not caught, and a layout fault that probes an unlabelled net crashes.
     - high
     - ``layout/hoist_core.tcl`` reads every size from the leaf netlists, and each fault's build remakes the netlists and the drawing. SENSE and MID are top-cell pins.
     - ``signoff run ... --only faults`` on both configurations. The array fault (W = 10) fails conversion_time and conversion_core. The layout fault (the divider's VREF strap drawn over the whole first strip) fails LVS on the core and the mid_ratio row (5.3% against 0.2%). Drawing the array at 0.5 um fingers first shorted SENSE to VSS through an integer division of W by nf, which was mended. The array length slip (L = 5) rebuilds the layout too and fails trim_error_model at ss (5.88 C against 2 C, ``signoff run --only faults`` on a configuration holding that fault alone).
   * - D3
     - The flow places conb_1 tie cells for flops with a constant D, and they break npc.2 beside some cells.
     - medium
     - No flop takes a constant D (the request flag and the first reset synchroniser stage take rst_n), and the flow's violations count the kit's KLayout deck.
     - Row flow_violations (bench flow): 0 routing, 0 antenna and 0 KLayout deck violations on the routed logic, with no tie cell placed.
   * - D4
     - The comparator offset bench ran with the kit's mismatch off and printed a sigma of 4.6e-16 mV as if measured.
     - medium
     - The bench stops when ``corner_mismatch`` is 0, and make always runs it with mismatch on.
     - ``make bench-comparator_offset`` at tt, ss and ff, 20 seeds each: mean -1.26, -0.82 and -4.33 mV, sigma 2.68, 2.69 and 2.66 mV (doc/corners.rst). With MISMATCH=0 forced on the command line the bench exits with an error.
   * - D5
     - Block benches inferred supply and temperature from the process corner, so a crossing measured the wrong condition.
     - medium
     - ``benches/corner.py`` writes the corner's supply and temperature from the locked limits, and VDD, TEMP, RES and CAP move them.
     - ``make blocks CORNER=ss`` and ``ff``, and the six crossing runs in doc/corners.rst.
   * - E1
     - A ratio mode raises the array's source by about 20 mV for a second conversion, so that ln(t_shift / t_base) = q VS / kT. Drain junction leakage does not scale with VS (about 82 pA at 90 C against 3.75 nA of discharge at ss), and it enters the ratio about 20 times more strongly than the normal reading, +10.8 C at ss, 90 C after a 25 C trim.
     - high
     - Not built. The normal reading takes the same junction current into both of its trims.
     - None needed, since the mode was dropped.
   * - E2
     - res_high_po strip ends carry their own voltage and temperature terms, so a tap of unequal strips moves the source step with temperature (27.2 mV at 25 C, 24.9 mV at 90 C for a short bottom strip), +34 C at 90 C.
     - high
     - Not built.
     - None needed.
   * - E3
     - The comparator's 210 ns and the logic's 1 to 2 counts at ff, 90 C do not cancel in the ratio, +3.3 to +4.7 C, and they vanish at a 25 C trim point.
     - high
     - Not built. In the normal reading both are fixed offsets that the trims take out.
     - None needed.
   * - E4
     - One count at ff, 90 C is worth 1.8 C of the ratio reading, and release sits on a clock edge, so every pair gives the same counts and averaging gains nothing.
     - high
     - Not built.
     - None needed.
   * - E5
     - Two requests a reading take 43.6 ms at ss, 0 C, a drift of 1 K between them costs about 24 C, and a pair draws 3.4 uW at 10 pairs a second.
     - medium
     - Not built.
     - None needed.
   * - F1
     - A committed trim constant goes stale. A change that scales the pulse by k at fixed gain moves every part's line by ln k, and the one-point rows fail only beyond a factor of about 1.65.
     - medium
     - The model bench prints each corner's own two-point intercept without mismatch, and row intercept_shift holds it within 0.03 of the committed A*. ``make trim T1=25 T2=85`` rewrites A* with the table it comes from.
     - Row intercept_shift (bench model, tt, ss and ff without mismatch): 0.0062 at tt, 0.0017 at ss and 0.0044 at ff, each at its own supply and temperature. On a copy with the MIM drawn at 7.2 by 7.2 um instead of 6.5 by 6.5 um the pulse at tt, 27 C grew 4.7% (844.87 to 885.04 us) and intercept_shift read 0.047, so the row was missed (``signoff sim signoff/hoist_therm.toml model --corner tt --samples 0`` on the copy). ``tests/test_model.py`` scales C(V) by 1.05 and expects a shift above 0.03.
   * - F2
     - A gain law fitted at one trim temperature reads 2.2 C off at 90 C when the part is trimmed at 35 C, and 3.9 to 4.5 C at 55 C.
     - medium
     - The law is one constant, the common intercept A*, with B = T1 (ln t1 - A*), which holds at any trim temperature.
     - Rows one_point_error_25 and one_point_error_55 (bench trim, 8 samples at each corner, extracted core): 0.195 C after the 25 C trim and 0.352 C after the 55 C trim at worst, both at ss, sample 5. Row one_point_error_model (bench model, 1 C steps): 0.154 C at worst (ss, sample 5). ``tests/test_one_point.py`` reads a known line back exactly after trims at 25 and at 55 C.
   * - F3
     - The specification asks for clocks through a real source impedance with real edges, and an XSPICE d_osc clock has none. With the counter bits bridged, each toggle of bit 0 is still a breakpoint.
     - medium
     - Not taken as a fault. The clock reaches only the logic's model, where an analog edge would become an ideal event at the bridge anyway, and no analog node sees it. PRE_N, EN, CMP, reset, request, VREF and the supply keep real edges through a source impedance. The count reaches the bench only once valid is set. d_cosim's time reversals are avoided by breakpoints just after the logic's output edges (doc/failures.rst).
     - Rows count_typ and count_hot (bench sensor, extracted core): 1.168 counts at tt, 27 C against 1.120 with the analog clock, and 1.347, 1.298 and 1.614 at ss, tt and ff at 90 C against 1.303, 1.256 and 1.602, each with the same count and no time-reversal error. ``make typ`` takes 27.6 s on a fresh clone.
   * - F4
     - The one-point rows judge only parts close to the three corners that A* comes from. ss with resistors and capacitors low and ff with them high, and the kit's sf and fs corners, were never run.
     - low
     - The crossing conditions and the sf and fs corners are recorded with their one-point errors, outside CI.
     - ``make crossings`` (doc/crossings_one_point.txt, extracted core without mismatch): every crossing within 0.31 C after either one-point trim, except the kit's fs corner at 1.8 V, which reads 1.135 C after a 25 C trim and 1.015 C after a 55 C trim, against 0.386 C after the two-point trim. fs is not a corner of the specification, and these runs gate nothing (doc/corners.rst).
   * - K1
     - Power at tt, 27 C. A dlclkp_1 left on the free-running clock costs 0.515 uW in its CLK pin and adds 4.3 fF to the clk net, so with it the total cannot fall below about 1.1 uW, against the power_goal of 1.0 uW.
     - high
     - The first gate is an or2_1 (X = clk | gate_closed), which holds the gated clock high in idle. gate_closed is a flop on the sequencer's clock that takes the inverse of busy and is cleared asynchronously by the request flag or a reset. The gate is placed just above the clk pin at the middle of the bottom edge (flow/io_constraints.tcl, flow/place_clock_gate.tcl). STA checks gate_closed against both clock edges at the OR gate.
     - Rows power and power_goal (bench power, tt, 27 C, compact core and routed logic): 0.427 uW, of which the logic is 0.339 uW and 0.124 uW of that is idle. The clk port net is 1.86 fF (0.120 uW), against 10.7 fF before. The flow's gate checks hold with 21.78 and 23.23 ns of setup slack and 1.918 and 0.678 ns of hold slack at slow and fast.
   * - K2
     - The counter's upper groups and the sequencer sit behind their own clock gates, so a stop on a group carry, a long conversion followed by a short one, or a reset while a gate is closed can lose or repeat a count.
     - medium
     - The logic bench covers each of these.
     - Row logic_bench (bench logic): 0 failures in 2775 checks, with stops at 15, 16, 255, 256, 4095, 4096, 65535 and 65536 counts, a full count with CMP in the same and in a later cycle, a conversion of 131071 followed by one of 18, a request in CONVERT and in FLUSH, and a reset with the gates closed. Row logic_reset: 0 unknown outputs in 312 samples. The planted fault (stop armed a period early) is caught with 9 failures.
   * - K3
     - The gated clock trees are balanced separately, so hold can fail at the fast corner.
     - low
     - CTS builds trees on the sequencer's and the counter's upper clock nets only, and timing is repaired on the built trees with a hold margin of 0.1 ns (flow/post_cts.tcl).
     - Row flow_hold_slack (bench flow): 0.198 ns at slow and 0.110 ns at fast, with the 5% derate.
   * - K4
     - An array row folded to end on a drain adds a SENSE strip a row, 44 drain strips against the schematic's 40, and about 3 fF of junction on SENSE.
     - medium
     - Each row has an even finger count and ends on source strips. The layout script refuses a device with an odd nf.
     - ``make layout``: SENSE's junction in the extraction equals the schematic's 40 drain strips (58.0 um²), and SENSE carries 36.2 fF of wiring. Stress from diffusion length is not modelled, because the netlists carry sa = sb = 0, and the review's estimate of about 2.7 mV on silicon is recorded only.
   * - K5
     - layout/shield_check.py finds the SENSE diffusion by the cell names hoist_array and hoist_switch, so a renamed cell would leave the check with nothing to measure.
     - low
     - The cells keep those names, and the check fails when either has no diffusion in the top cell.
     - ``python3 layout/shield_check.py build/layout/hoist_core.gds``: passes, 10 um margin, ring closed.
   * - K6
     - A LEF with inner labels or stray pins lets a chip's router land wires inside the core.
     - medium
     - Only the nine ports are labelled in the top cell. VSS (a full-width met1 rail on the bottom edge, also the met5 shield) and VDD (a met1 rail on the top edge) are wide pins. VREF and PRE_N reach the top edge, and IBIAS, CMP, EN and MID the bottom edge. SENSE is labelled on its 1 um strap between the sensing group and the comparator, since a wire to the edge would add to SENSE's capacitance. SENSE and MID are there for the benches.
     - Sign-off's lef check on hoist_core (``signoff run signoff/hoist_core.toml --only drc,lvs,pex,lef``): pass. The LEF's pins are held to the extracted netlist's ports by ``layout/core_report.py --lef``.
   * - K7
     - The redrawn core changes SENSE's wiring, and so the pulse at fixed gain, which leaves the committed A* stale.
     - medium
     - intercept_shift was run on the new extraction against the committed A* first, and A* and the one-point tables were then regenerated (``make trim T1=25 T2=85``, then ``make trim T1=25``).
     - Model bench without mismatch on the compact core against the old A* of -26.1231: intercept_shift 0.0221 at tt, 0.0231 at ss and 0.0320 at ff, so the row was missed at ff. The SENSE wiring fell from 47 to 36 fF and the tt, 27 C pulse from 845 to 822 us. Against the new A* of -26.1488 the row reads 0.0063 at tt, 0.0027 at ss and 0.0036 at ff.
   * - G1
     - A* came from the model, whose 0 to 90 C sweep took C(V) of SENSE and the comparator's delay at one temperature a corner. Against the transistors it drifted by up to 1% at the far end of the range, and the intercept, a long extrapolation, moved about six times as far. The transistors' own intercepts lay 0.036 (tt) and 0.045 (ss) from the model's, while the row intercept_shift compared the model with itself.
     - medium
     - A* comes from the trim bench on the extracted core at tt, ss and ff without mismatch (``make trim T1=25 T2=85``, benches/intercept.py, model/intercept.txt). The model bench takes C(V), the trip, MID, the comparator's delay against slope and its noise at 0, 30, 60 and 90 C, and the model interpolates them in temperature. The project row model_sweep_agreement holds the model to the same run's own transistor transients at 0 and 90 C within 0.5%.
     - ``make trim T1=25 T2=85``: A* = -26.1200 from the transistors (tt -26.1097, ss -26.0982, ff -26.1521), against -26.1488 from the model before. ``signoff sim signoff/hoist_therm.toml model --samples 0`` at every corner and temperature: the model's sweep error at 0 and 90 C fell from up to 1.16% to at most 0.29% (ff), and the model's own two-point intercepts now lie 0.005, 0.002 and 0.009 from the transistors' at tt, ss and ff.
   * - G2
     - The transistor one-point rows read analog widths, while A* and the tester use counts N / f with N = floor(width f) + 2. At ff, 85 C the count sits 0.0036 above the width in ln, which the trim's lever makes 0.021 of intercept.
     - low
     - The trim bench reads every one-point figure on the logic's counts (measure.counted_width), and ``make crossings`` does too.
     - tests/test_one_point.py: a width and count of known answer (10.03 us at 20 MHz counts 202), the count's offset worth 0.067 C at 90 C on the law, and a lost offset or a doubled clock fail. ``signoff sim signoff/hoist_therm.toml trim --samples 0``: one_point_error_25 0.057, 0.143 and 0.119 C at tt, ss and ff.
   * - G3
     - The sensor bench's post step passed a log that held d_cosim's "XSPICE time is behind vtime" or the Icarus shim's "time reversal", so a late logic input could pass.
     - medium
     - The sensor post step fails on either message and on every other error or warning string of d_cosim and the Icarus shim.
     - tests/test_post.py: a log with each of six messages fails, and a clean one, which holds a node named error, passes.
   * - G4
     - Power was given only at tt, 27 C. At ss, 0 C the count is about 15 times larger and the logic switches for 13 ms, and the logic's leakage at ff, 90 C was not given.
     - medium
     - Energy per conversion and power at 20 conversions a second at ss, 0 C, tt, 27 C and ff, 90 C, and the idle power at each, are recorded with their sources (see H4).
     - ``make power-corners`` (doc/power_corners.txt): 184.6 nJ a conversion and 3.75 uW at 20 a second at ss, 0 C, 15.3 nJ and 0.396 uW at tt, 27 C, and 0.556 nJ and 0.187 uW at ff, 90 C, with the logic idle at 0.072, 0.092 and 0.174 uW. The row power at tt, 27 C still reads 0.427 uW.
   * - G5
     - The pulse follows VREF's absolute value. A drift of VREF after the trim reads as temperature, and the datasheet gave VREF with no tolerance.
     - medium
     - ``make interface`` reruns the trim deck on the extracted core at tt and ss with 2 samples, with VREF at -5, -1, +1 and +5% and IBIAS at -30 and +30% after each sample's own trim, and the datasheet gives the tolerances.
     - ``make interface`` (doc/interface.txt): VREF reads -0.092 C a percent at 0 C and -0.176 C a percent at 90 C (tt), linear over 5%. IBIAS moved by 30% shifts the reading by at most 0.039 C.
   * - H3
     - The transistor intercepts spread by about 0.04, so a row against the mean leaves ff near the limit, and one count at ff, 85 C moves an intercept by 0.015.
     - medium
     - Each corner's intercept is fitted on the logic's mean count (width f + 1.5, without the floor), and the row intercept_shift holds each corner against its own committed intercept on the trim bench.
     - tests/test_one_point.py: three corners 0.04 apart each read under 1e-6 against their own, and a copy scaled by 3.1% reads 0.0305 and fails. On a copy of the design with the capacitor drawn 6.93 um square (SENSE capacitance 2.94% up, pulse 2.94% longer at the same gain) the row read 0.0266, 0.0287 and 0.0246 at tt, ss and ff and passed, and with it 7.01 um square (3.5% up) 0.0317 at tt and 0.0341 at ss, which fail, and 0.0292 at ff. 0.03 is a change of the pulse by 3.05%, so a 3.0% change sits just inside it. Command: in a copy, set W and L of C1 in design/hoist_cap.sch, then ``make netlist build/layout/hoist_core.gds`` and ``signoff sim signoff/hoist_therm.toml trim --corner tt --samples 0`` (and ss, ff).
   * - H4
     - "Power is lowest at 27 C" is false when hot, since the logic's leakage then dominates, and the kit has no Liberty at ss, 0 C, 1.62 V or at ff, 90 C, 1.98 V.
     - medium
     - The logic's leakage at those two conditions is taken on transistors (an idle transient of the routed gate netlist on the kit's cell netlists), its switching energy from report_power at the nearest Liberty corner with that corner's count, and the analog part from the power bench at each corner. Each figure names its source.
     - ``make power-corners``: at ff, 90 C the idle logic is 0.174 uW of 0.187 uW (clk net 0.096 uW, leakage 0.073 uW, first gate 0.005 uW) on the kit's transistor models. The kit's ff_100C_1v95 Liberty gives 3.06 uW of leakage for the same netlist, against 0.129 uW on transistors at its own 100 C and 1.95 V, so the review's estimate of about 2 uW does not hold on the models that the core's rows use. Power is highest cold (3.75 uW at ss, 0 C), and the datasheet says so.
   * - H5
     - A model row that read the trim bench's widths would share results between benches, and a 0.3% bar left 0.09% of margin at ff, 90 C.
     - medium
     - The model bench times the core itself at 0 and 90 C in its runs without mismatch, in the same deck, and the row's limit is 0.5%.
     - Row model_sweep_agreement (bench model, every corner without mismatch): 0.168% at tt, 0.098% at ss and 0.257% at ff in the spec run of commit bed32f0. tests/test_model.py: a 0.6% gap reads 0.6 and fails a 0.5 bar with either sign and either end worse.
