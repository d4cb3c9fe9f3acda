Design failures
===============

Each note gives what failed, its cause and the fix.

Circuits
--------

- **Divider settling.** The first divider used res_high_po_0p69 strips of 64 um and settled in 52 to 68 ns after EN. The strip's capacitance to substrate grows with width squared at fixed resistance. Strips of 0.35 um by 30 um settle in 16 to 24 ns.
- **Comparator idle clamp.** Clamping the OTA output to VDD in idle let the input pfet conduct in reverse from OUT into the tail and drew 16 uA. OUT is now clamped to VSS, and the gain stage's output is held high, so CMP sits low in idle.
- **Early trip.** An lvt gain-stage device of 1/1 against a 1/8 load tripped below the load's knee, and CMP rose 150 ns (about 7 mV) before the crossing at ff, 90 C. A 3/6 load and a 0.5/0.5 gain device put the trip above the knee.
- **Output inverter leakage.** At L = 0.15 the output inverter leaked 45 nA at ff, 90 C in idle. L = 0.35 brings it to 1 nA.
- **Slow load.** A 4/8 mirror load put up to 70 fF of gate charge on the OTA output and pushed the ff, 90 C delay past 100 ns. The load stays at 3/6.
- **Hysteresis latch-up.** A pfet feeding the gain stage's output back to the OTA output latched CMP high at enable, because that node floats while the bias comes up. It was removed.
- **Precharge drop at ff, 90 C.** The minimum switch leaves 0.245 mV across its 16.6 kOhm on-resistance while the array draws 14.7 nA, above the plan's 0.1 mV. A wider switch trades this against charge injection (1.9 mV at W = 1 um), so the minimum size stays, and the drop is a fixed offset of about 5 ns on a 14.6 us pulse.

Layout
------

- **SENSE wiring.** The first drawn array put met1 on every drain finger, which gave 65 fF of wiring on SENSE. The drains now join in li above the row, with contacts over a fifth of each finger, and the array's share fell to 22 fF. The whole core has 47 fF of wiring on SENSE, which lengthens the tt, 27 C pulse by 12.6% against the schematic.
- **Array at narrow fingers.** The planted array fault (W = 10, 0.5 um fingers) first drew a core whose SENSE was shorted to VSS, so the fault crashed instead of failing its row. Tcl divided the integer W by the integer nf, the finger's half width came out as 0, and the drain bar landed on the source contacts. The generator's outline at narrow fingers is also set by its gate contacts, so the diffusion sat off centre and met the guard ring, and contacts over a fifth of 0.5 um did not fit. The division is now in floating point, each device is centred on its own diffusion, the ring follows the gate row as drawn, and contacts cover at least 0.34 um.
- **Strips lost their resistor marker.** Running Magic's ``drc style drc(full)`` before ``gds write`` left the RPM layer out of the GDS, the strips extracted as res_generic_po and LVS failed. The script does not change the DRC style.
- **Notch in a met3 corner.** Two EN wires that met end to end on met3 left a notch under the minimum width (met3.1). Each now runs half its width past the corner.
- **Comparator delay on the drawn core.** OUT carries about 8 fF of wiring in the drawn comparator, and the delay on the fast ramp rose from 101 to 158 ns at tt. The extra 57 ns is a fixed offset that the trim takes out, against 845 us of pulse at tt, 27 C, so the layout was left as it is.
- **Devices dropped on the origin.** The kit's generator places each new device at the cursor box, which sat at the origin, and Magic silently drops a cell placed exactly on an identical one, so an equal divider strip or array row drawn there could vanish without an error. Every device is now generated far off the drawing and then moved to its place.
- **Narrow n-well in a guard ring.** An n ring's own well, 0.18 um past its 0.41 um tap on each side, is 0.77 um wide, under nwell.1's 0.84 um. The VDD ring round the sensing group has no well inside, so it grows its well 0.3 um outwards, and the comparator's rings are filled with well.
- **Subcells moved twice.** Moving a finished cell to the origin selected its area, which also took the unexpanded subcells, and then moved each subcell again. The cell's subcells are now expanded first, so the area selection takes none of them.
- **Stale common intercept after the redraw.** The compact core's SENSE wiring fell from 47 to 36 fF and the tt, 27 C pulse from 845 to 822 us, so each corner's own intercept moved and intercept_shift read 0.0320 at ff against the committed A* (design review K7). A* was regenerated from the new extraction with ``make trim T1=25 T2=85``.

Logic
-----

- **Stop on a sample from precharge.** The comparator synchroniser is two flops deep, so the first sample that the sequencer read in CONVERT was taken one period before release, while precharge still held SENSE. A CMP that fell in the last period of precharge (design review R6) ended the conversion at once with count 0 and error set, and a CMP that rose in the first period after release set no error. The logic bench failed 10 of its checks on it. The sequencer now skips that first sample, arms the stop from the sample taken at release, and sets error from that sample and the next. The tt, 27 C sensor co-simulation on the extracted core gave the same count (16899) before and after.
- **Tie cells.** The request flag and the first reset synchroniser stage took a constant 1 on D, which makes the flow place conb_1 tie cells (design review D3). Both now take rst_n, which is high whenever they are out of reset.
- **First clock gate held the idle power over 1 uW.** A dlclkp_1 on the free-running clock costs 0.515 uW in its CLK pin alone at 20 MHz, and its pin and a 10.7 fF wire to it made the idle logic 1.21 uW (design review K1). A nand2b_1 as the first gate, with the clock on its inverted input, still cost 0.22 uW idle. An or2_1 with the clock on A and the gate's closing flop on B costs 0.0025 uW, and with the gate placed beside the clk pin the port's net is 1.86 fF (0.120 uW).
- **Loop through the first gate.** The first OR gate took its open input from the request flag, busy and rst_ok through a gate. busy and rst_ok come from flops behind that gate, so OpenSTA broke the loop at the OR gate and left both paths untimed. A latch on the open input instead reported exactly 0.000 ns of slack, because OpenSTA let the path borrow through the latch. The open input is now the flop gate_closed on the sequencer's clock, cleared asynchronously by the flag or a reset, with the gate checks declared on the OR gate's pins.
- **Gate checks a period early.** The first set_data_check on the OR gate was paired with the clock edge one period before the launching edge, and a multicycle written with -to on the gate pin was dropped, because B becomes an endpoint only once the loop is broken. The multicycles now name B as a through pin, and the flow's sta log prints both gate checks at slow and fast.

Benches and simulation
----------------------

- **Doubled clock edges.** The adc_bridge of the co-simulation had a band between in_low and in_high, which reaches Verilog as x. Each clock edge then gave two posedges (0 to x and x to 1), and precharge lasted 32 cycles. The bridge now has one threshold at half the supply.
- **Precharge during the model's ramps.** The model bench held EN high for its comparator ramps but left the precharge pulse on PRE_N, so the switch tied SENSE's forcing source to VREF for the first 3.3 us of each ramp. VREF and MID sagged by up to 8 mV, the fast ramps read the delay 60% long, and the model ran 0.89% long at ff, 90 C. PRE_N is now held high for the ramps too, and the model is within 0.21% there.
- **Slow ramps stopped before the crossing.** The model's ramps stopped as soon as CMP rose. Under the array length slip the slowest ramp at ss, 25 C was 19 ms long, CMP rose a few microvolts before the DC trip, and the crossing was never reached, so the run failed. The ramps now stop only once SENSE is 10 mV past the trip.
- **Transients of minutes.** ``tran 1n 60m`` also caps the time step at 1 ns, and a 0 C discharge ran for over four minutes. The decks now give ``tran 1u 60m 0 1u``.
- **Breakpoints of an idle ripple source.** The supply's pulse source set a breakpoint at every edge of a 1 MHz period even at zero amplitude, and a 0 C discharge took 325,000 time points. Its period now stretches to a second unless a bench sets a ripple.
- **Compatibility mode.** Block benches run by make loaded the kit without ngspice's HSPICE compatibility mode, which sign-off sets, and the ss, 0 C width differed by 6% (10.74 against 11.43 ms). The Makefile now writes a .spiceinit with ``ngbehavior=hsa`` into every block-bench folder. Under that mode the width moved by under 0.01% between gear and trapezoidal integration, tolerances of 1e-3 and 1e-5, and maximum steps of 1 and 0.1 us.
- **Ringing at long steps.** With trapezoidal integration and a 1 us maximum step, SENSE rang after precharge and ended 0.35 mV above VREF in the discharge block bench. Gear integration damps it, and the precharge figures come from a separate short transient with a 1 ns maximum step.
- **Kick in the precharge figure.** SENSE and VREF were first sampled where PRE_N crossed 10% of the supply. The buffer's edge had already kicked VREF through the switch's overlap capacitance, and the figure read 2.8 mV. Both are now sampled 5 ns before release.
- **Temperature in a deck.** Sign-off refuses a deck whose analysis runs at another temperature than its row. The trim bench needs five temperatures in one sample, so it is a command that builds its deck on sign-off's header.
- **Lost vectors and settings.** ``reset`` clears ``option temp`` and ``option gmin`` set in the control block, and after ``alterparam`` it also drops vectors made by ``let``. The decks set the temperature after each reset and read their levels again from ``.csparam`` values. ``source`` of a control script loads it as a new, empty circuit, so each deck keeps its own loop.
- **Measure lines.** ngspice prints ``integ`` and ``avg`` measures with their window after the value, which the measurement code does not read as a figure. The power deck echoes those values under their own names.
- **Time step too small in the co-simulation.** The tt, 27 C sensor run stopped at 0.49 ms with a time step of 1e-21 s on the ground source under trapezoidal integration and a 1 ns maximum step. It has run through since the options changed to gear with tighter tolerances, and the cause was not isolated further.
- **make typ over a minute.** ``make typ`` took 3 min 37 s on the schematic and 6 min 18 s on the extracted core, against a target of one minute. Three attempts on the tt, 27 C sensor run did not reach it:

  - A 25 ns and then a 50 ns cap on the step, with only the measured nodes saved. CPU fell from 3 min 41 s to 1 min 32 s on the schematic, with the count (15005) and the width (750.149 us) unchanged. The deck keeps this.
  - Looser tolerance (reltol 1e-3) and trapezoidal integration, on 100 us of the extracted core. The time points went from 60,848 to 59,934 and 60,444, with no gain.
  - The counter bits left unbridged, and 2 ns clock edges. Neither gained time, and the slower edge moved the width by 49 ns, a whole count.

  The cause was the bench clock. An analog pulse source has four breakpoints a period, and ngspice restarts its step after each, so a period took about 30 time points over 17,000 periods. The clock now reaches only the logic's model as an XSPICE d_osc source (see the next note), the count reaches the bench only once valid is set, and ``make typ`` no longer waits for the routed logic. It takes 27.6 s on a fresh clone (27.9 s of CPU), with the count unchanged at 16899.
- **Time reversal in the co-simulation.** With the clock from d_osc, the sensor runs printed "XSPICE time is behind vtime" and the Icarus shim's "time reversal" error at the logic's output edges (at the stop, where valid rises and EN falls, and where busy falls; at release in an earlier copy). d_cosim advances Icarus only on steps that ngspice has accepted, but when Icarus changes an output more than the model's 1 ns delay before the end of that step, d_cosim cuts the step back to just after the output. If ngspice then rejects the shorter retry, the next step ends before Icarus's time, which cannot go back. Each attempt below ran the sensor deck on the extracted core at tt, 90 C with a copy of the wrapper, and counted the errors. Times are wall times of one-thread runs with up to five others beside them.

  - ``trtol`` of 1 and of 20: the same 9 errors and the same width, because the truncation error did not set these steps.
  - A 10 ns and a 2 ns step cap: 4 and 2 errors, at 17 and 41 s against 11 s.
  - 1 ns edges on the output bridges: 4 errors. Stopping the run on valid alone: 5 errors.
  - ``maxord=1``: no error, but 24,743 rejected time points and 115 s.
  - A breakpoint 0.5 ns after every rising clock edge, from a repeating PWL source: no error at tt, ss and ff at 90 C and at tt, 27 C, but 77,606 time points and 182 s at tt, 27 C.
  - The same breakpoints from a second d_osc source through a dac_bridge, gated off while SENSE discharges with EN high and CMP low, when no output of the logic can change: no error at any of those four runs, 20,460 time points at tt, 27 C. The deck keeps this.

  A larger step cap was tried with the gated marks. At 200 ns the tt, 27 C count less width moved 0.12 count from the analog clock's run, and at 500 ns 0.33 count, so the cap stays at 50 ns. With it the sensor rows read 1.168 counts at tt, 27 C, and 1.347, 1.298 and 1.614 at ss, tt and ff at 90 C, in sensor runs on the extracted core while the clock of commit c2a3ffe was built. The analog clock had given 1.120, 1.303, 1.256 and 1.602 in the CI run of commit 4ed02c3, each with the same count. A run that overflows the counter gets no marks at its last edge, so it may still print the error, and such a run fails its flags row anyway.
- **A* from the model.** The common intercept came from the model's 0 to 90 C sweep, which held C(V) of SENSE and the comparator's delay at the temperature of each corner's run. The sweep from each corner's own run drifted against the transistors by up to 1.05% at the far end of the range (ss at 90 C, from its 0 C run), and the intercept, fitted at 25 and 85 C, by 0.029 from the transistors' own mean (-26.1488 against -26.1200). A* now comes from the trim bench's transistor runs on counts, and the model takes its block parameters at 0, 30, 60 and 90 C, which brings its sweep within 0.29% of its own transients.
- **Stale nominal map.** benches/nominal_map.txt, the typical corner's line through which the untrimmed reading is taken, was still that of the earlier core, so the untrimmed reading of tt without mismatch sat 0.48 C off at 55 C. The spread that the row untrimmed_sigma reports is not moved by it. ``make nominal`` was rerun on the compact core.
- **Second transient in one model deck.** Timing the core at 0 and 90 C after its own temperature in one deck dropped the second transient's release breakpoint with a warning, since the source's breakpoints had already passed. Each transient now starts from a ``reset``.
- **Noise estimate without the array.** The model bench's reading-noise estimate took the comparator's noise from .noise with SENSE held by a source, and kT/C. Holding SENSE left the shot noise of the array's leakage out, and that term is the largest, q dV / kT times kT/C in variance. The estimate now adds q Q / C^2 for the charge Q that the pulse removes. It read 0.003 to 0.008 C of reading sigma in the spec run of commit bed32f0, and reads 0.012 to 0.024 C in the model runs of commit 7b649ad that the datasheet names.
