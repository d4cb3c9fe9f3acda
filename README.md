# hoist-therm

hoist-therm is a leakage-timing temperature sensor, hard IP in SKY130 for an image-sensor chip. It sits beside the pixel array and reads die temperature for dark-current correction, from 0 to 90 C on a 1.62 to 1.98 V supply shared with column logic.

A pfet switch precharges the SENSE node to the 1.0 V bench reference VREF. An array of nfet_01v8_lvt devices held at VGS = 0 then discharges it by subthreshold leakage. A PMOS-input comparator flags the moment SENSE falls below MID, the mid-tap of a res_high_po divider across the same VREF, so the interval is a ratio and does not depend on VDD. A 20-bit counter times the interval with the 20 MHz clock. Temperature is read from ln(count) against 1/T, with a two-point trim at 25 and 85 C, or a one-point trim through an intercept that every part shares.

```
        VREF (1.0 V, 1 kOhm source)                 VDD 1.62..1.98 V
          |                                           |
   +------+---------+                        +--------+---------+
   |                |                        |                  |
 hoist_switch   hoist_divider (EN)      hoist_comparator (EN, IBIAS)
 (pfet, PRE_N)      | MID ------------------>+ INP              |
   |                                          |         CMP ----+---> hoist_logic
   +--- SENSE ------------------------------->+ INM                   clk 20 MHz, rst_n, req
   |                                                                  pre_n, en -> analog
 hoist_cap (MIM)   hoist_array (nfet_01v8_lvt, VGS = 0)               count[19:0], valid,
   |                 |                                                busy, overflow, error
  VSS               VSS
```

## Set-up on a fresh machine

```
make typ
make check
```

`make typ` builds the leaf netlists, the logic's co-simulation model and the drawn core, then runs the whole sensor on transistors, co-simulated with its logic, at 27 C and the typical corner, and prints the pulse width and the count. It took 25.3 s on a fresh clone of commit bed32f0. `make check` is the whole test: the unit tests of the measurement code and the model, the logic's two benches (which print their failed checks and unknown outputs) and every block bench at typical.

Other targets:

- `make layout` draws the core and its LEF from `layout/hoist_core.tcl`, checks the light shield's geometry, runs sign-off's DRC, LVS, extraction and lef check on the core, and prints its area, the wiring capacitance of SENSE and MID, and the LEF's size and pins, which must match the extracted netlist's ports.
- `make sweep TEMPS=0:90:10 NETLIST=schematic` (or `extracted`) records pulse width, count, trimmed reading and error against temperature at tt, ss and ff into `doc/sweep_NETLIST.txt`, and the same runs read through a one-point trim at 25 C and A* into `doc/sweep_NETLIST_one_point.txt`.
- `make trim T1=25 T2=85` runs the trim bench on the extracted core at tt, ss and ff, each at its own supply without mismatch, and writes each corner's intercept and gain on the logic's mean count, their mean A* and the widths that they come from into `model/intercept.txt`, which the one-point rows and intercept_shift read. It then runs the model bench at each corner's own supply and temperature and prints the residual error after a two-point trim at 1 C steps from 0 to 90 C into `doc/trim_model.txt`. A* is defined by the trim at 25 and 85 C, so other trim points only print their tables, and every reader of the file refuses one with other points.
- `make trim T1=25` (no T2) prints the residual error on the model after a one-point trim at T1 through A*, at 1 C steps and each corner, into `doc/trim_one_point.txt`.
- `make interface` reruns the trim deck on the extracted core at tt and ss with two mismatch samples, with VREF and IBIAS moved after each sample's own trim, and records the reading's shift in `doc/interface.txt`.
- `make power-corners` records energy per conversion, power at 20 conversions a second and idle power at ss, 0 C, tt, 27 C and ff, 90 C, each part with its source, in `doc/power_corners.txt`.
- `make skew` runs the trim deck at tt with one group of the kit's fs device parameters at a time and records each group's shift of the intercept in `doc/skew_fs.txt`.
- `make crossings` runs the trim deck on the extracted core at eight conditions off the limits' corners (resistors and capacitors against the transistor corner, supply against temperature, and the kit's sf and fs corners) and records the two-point and one-point errors in `doc/crossings_one_point.txt`. No row reads them.
- `make flow` takes the logic through the stock OpenROAD flow (`flow/run.sh`) at its slow and fast corners with a 5% derate, and runs the kit's KLayout deck on the routed GDS. `make build` includes it, because the flow and power benches read its results.
- `make logic` runs the logic's self-checking testbench and the reset test in Icarus and prints failures and unknown_outputs.
- `make plots` draws the datasheet's plots from the recorded tables and the core's GDS into `doc/plots/` (it needs matplotlib). CI draws them into `build/plots` with `PLOT_DIR=build/plots`, so that a broken generator fails.
- `make blocks CORNER=ss` runs every block bench at a corner's supply and temperature, and `VDD`, `TEMP`, `RES` and `CAP` move it off them (doc/corners.rst).

The project needs these tools: `signoff` (the sign-off command), ngspice 45 with d_cosim and Icarus Verilog 13, xschem, Magic, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD, Yosys and the KLayout binary, GNU make, Python 3 with pytest, matplotlib and the klayout module, and the sky130A kit under `$PDK_ROOT`. `signoff run signoff/hoist_therm.toml` (the whole sensor) and `signoff run signoff/hoist_core.toml` (the drawn core) are the sign-off, and only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the run ends SIGNOFF OPEN. CI (`.ci/run`) builds from source, runs `make check`, draws the plots, runs `signoff run` on every configuration in `signoff/` and prints the pending list.

## Results

Every row of `signoff/hoist_therm.toml` simulates the drawn core as Magic extracts it (`build/extracted/hoist_core.spice`, with wiring capacitance), with the kit's buffers and bias sink around it. The extracted column comes from `signoff run signoff/hoist_therm.toml`. The schematic column comes from `signoff sim signoff/hoist_therm.toml BENCH --schematic` on the xschem leaf cells joined by `design/hoist_core.spice`, which carries no wire loads. Sign-off's own table calls both columns "on the schematic", but its run folders hold the extracted core for the first, so the source named here stands in (the row source-labels in `signoff/pending`). Mismatch rows use 8 fixed-seed samples at each corner. The figures of the extracted column come from `signoff run signoff/hoist_therm.toml --only spec` on commit bed32f0 (427 s for its 25 rows). The schematic column comes from `signoff sim ... --schematic` runs on the same leaf cells, on commit db66158 for the two-point error and the untrimmed spread and on commit ce597f6 for the other rows (the count rows with the earlier analog clock), and "not run" marks rows added since.

| Row | Limit | Schematic | Extracted | Where (extracted) |
|---|---|---|---|---|
| Count less pulse width, 27 C, tt | -1 to 3 counts | 2.03 | 1.22 | tt |
| Count less pulse width, 90 C | -1 to 3 counts | 1.82 | 1.85 | ss, 90 C |
| Error after two-point trim | 2.0 C (stretch 1.0 C) | 0.097 C | 0.128 C | ss, sample 3 |
| Error after one-point trim at 25 C on counts, read at 0, 55 and 90 C (project row) | 2.0 C (stretch 1.0 C) | not run | 0.175 C | ff, sample 7 |
| Error after one-point trim at 55 C on counts, read at 0, 25 and 90 C (project row) | 2.0 C (stretch 1.0 C) | not run | 0.278 C | ss, sample 3 |
| Untrimmed spread, mismatch sigma | reported | 0.24 C | 0.37 C | tt |
| Resolution at 90 C | 0.5 C/count | 0.085 | 0.079 | ff, 90 C |
| Supply shift, 1.62 to 1.98 V | 1.0 C (stretch 0.5 C) | 0.0044 C | 0.0080 C | tt, 90 C |
| Ripple shift, 50 mV at 1 MHz | 0.5 C | 0.0092 C | 0.0134 C | ff, 90 C |
| Conversion time, ss, 0 C, 1.62 V | 40 ms | 11.35 ms | 12.71 ms | ss, 0 C |
| Power at 20 conversions/s | 3 uW | analog 0.081 uW | 0.427 uW (analog 0.089, routed logic 0.339) | tt, 27 C |
| Power at 20 conversions/s (project row power_goal) | 1.0 uW | not run | 0.427 uW | tt, 27 C |
| SENSE below VREF at release (project row) | 1 mV | 0.0010 mV | 0.0011 mV | ss, 0 C |
| MID against VREF/2 (project row) | 0.2% | 0.018% | 0.021% | ss, 90 C |
| Flags after a conversion (project rows) | 0 | 0 | 0 | tt and 90 C |

The model rows compare the Python model with the transistors of the extracted core, and read the trims on it. The model bench takes every parameter on the extracted core at the row's corner, temperature and mismatch sample, with C(V), the trip and the comparator's delay at 0, 30, 60 and 90 C, and runs a transistor transient of the same sample beside it, and in runs without mismatch two more at 0 and 90 C.

| Row | Limit | Result | Where |
|---|---|---|---|
| Model against transistors, pulse width | 3% | 0.26% | ff, 90 C |
| Model against its own run's transients at 0 and 90 C (project row model_sweep_agreement) | 0.5% | 0.26% (tt 0.17%, ss 0.10%) | ff, without mismatch |
| Error after two-point trim on the model, 1 C steps | 2.0 C (stretch 1.0 C) | 0.121 C | ss, sample 5 |
| Error after one-point trim at 25 C on the model, 1 C steps (project row) | 2.0 C (stretch 1.0 C) | 0.173 C | ss, sample 3 |

Accuracy by trim, from the trim bench of the same run (extracted core, transients at 0, 25, 55, 85 and 90 C, 8 samples at each of tt, ss and ff). A one-point trim stores B = (T1 + 273.15) (ln(N1 / f) - A*) from the count N1 with the common intercept A* = -26.1200 of `model/intercept.txt`, which the trim bench's transistor runs at tt, ss and ff give (`make trim T1=25 T2=85`), and doc/datasheet.rst gives the procedure. The project row intercept_shift holds each corner's own intercept on that bench, without mismatch, within 0.03 of the one committed for it, and read 5e-8 at worst (tt).

| Trim | Worst error | Read at | Row |
|---|---|---|---|
| Two-point, 25 and 85 C | 0.128 C (ss, sample 3) | 0, 25, 55, 90 C | trim_error |
| One-point, 25 C | 0.175 C (ff, sample 7) | 0, 55, 90 C | one_point_error_25 |
| One-point, 55 C | 0.278 C (ss, sample 3) | 0, 25, 90 C | one_point_error_55 |
| None | 0.37 C mismatch sigma (tt) | 55 C through the typical corner's nominal line | untrimmed_sigma |

The logic rows come from Icarus and the OpenROAD flow.

| Row | Limit | Result | Where |
|---|---|---|---|
| Logic bench, failed checks | 0 | 0 of 2775 | RTL with the kit's functional cells |
| Unknown outputs after reset | 0 | 0 of 78 bits, 312 samples | RTL |
| Routed logic violations (routing, antenna, kit KLayout deck) | 0 | 0 | routed GDS |
| Setup slack, 5% derate | 0 ns | 18.96 ns | ss_100C_1v60 |
| Hold slack, 5% derate | 0 ns | 0.110 ns | ff_n40C_1v95 |

Logic power is OpenSTA's report_power on the routed netlist with its extracted parasitics. Its activity comes from an Icarus run of the routed netlist through one conversion of the power bench's own count and a 100 us idle window, composed into a 50 ms frame. It is 13.1 uW over the 0.83 ms conversion and 0.124 uW in idle, of which 0.120 uW charges the clk port's 1.86 fF net. The free-running clock reaches only an or2_1 beside the clk pin, which holds the gated clock high in idle. Behind it the sequencer and the counter's upper groups sit behind their own kit clock gates, so the 4-bit low group of the counter and the CMP synchroniser are the only flops clocked every period while the pulse is timed. doc/datasheet.rst gives report_power's groups before and after.

Power over temperature is a record, not a row (`make power-corners`, doc/power_corners.txt, commit bed32f0): 3.75 uW at 20 conversions a second at ss, 0 C, where the counter runs 254,202 periods, 0.396 uW at tt, 27 C with the logic's idle taken on transistors, and 0.187 uW at ff, 90 C, where the idle logic's 0.174 uW dominates. doc/datasheet.rst gives the sources, and the reading's shift with VREF and IBIAS moved after the trim (`make interface`), from which VREF must hold within 1.2% of its value at the trim and IBIAS within 30%.

`signoff run signoff/hoist_core.toml --only spec,drc,lvs,pex,lef` on commit cdfde8b passed: zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match, the LEF check, resolution 0.079 C/count at ff, 90 C, conversion time 12.71 ms at ss, 0 C and MID within 0.021% of VREF/2.

## Whole-sensor co-simulation

The co-simulation clock reaches only the logic's model, as a digital event, while every analog pin keeps a real edge through a source impedance. The sensor bench runs the logic's RTL in Icarus through d_cosim beside the extracted core. The 20 MHz clock is an XSPICE d_osc source that reaches only the logic's model, so no analog node sees it. PRE_N and EN leave the logic through bridges into kit buffers, CMP enters it from a kit cell's output, and reset, request, VREF and the supply arrive through resistors. The count reaches the bench once valid is set. A second d_osc source 0.5 ns behind the clock sets a breakpoint after each rising edge while the logic's outputs can change, and is held off while SENSE discharges, because d_cosim cannot step back in time (doc/failures.rst). The post step fails when the log holds "XSPICE time is behind vtime", the shim's "time reversal" or any other error or warning of d_cosim and the shim. Against the earlier analog clock the sensor rows moved by at most 0.048 count, with the same counts (doc/failures.rst names the runs).

## Planted faults

Each fault is a patch in tests/faults/ that sign-off applies to a copy of the project, rebuilds and reruns against one row.

| Fault | Part | Slip | Caught by |
|---|---|---|---|
| array_width_slip | array | W = 10 instead of 100 on all four devices | conversion_time (hoist_therm), conversion_core (hoist_core) |
| array_length_slip | array | L = 5 instead of 0.5 on all four devices | trim_error_model: the cold pulse at ss runs past the 20-bit counter, and the model's 1 C sweep reads saturated counts |
| mid_tap_slip | divider layout | the VREF riser drawn from the far end of its strip, which shorts it | mid_ratio (hoist_therm), LVS (hoist_core) |
| stop_armed_early | logic | the stop armed from the sample taken a period before release | logic_bench |

The model takes every parameter from the extracted core itself, so a size slip that only moves C(V), I(V, T), the offset or the delay is followed by the model, and model_agreement stays met. Ten size slips on the switch, capacitor, array and comparator were run through the model bench at ff, 90 C without mismatch, and none moved model_agreement past 0.45%. Three more stopped the bench instead of failing a row (one input device made wider, whose trip left the bench's sweep, the input pair at L = 20, and the gain stage's pull-up made wider), so none of them was planted. A model row fails where the sensor itself breaks its law, as with the length slip.

`signoff/pending` lists each open item with its reason. doc/datasheet.rst gathers the figures for the chip team.

Pulse widths at every corner from 0 to 90 C are in doc/sweep_schematic.txt and doc/sweep_extracted.txt. On the extracted core the fastest case is ff at 90 C with 15.61 us (314 counts), and the slowest is ss at 0 C with 12.71 ms. The drawn SENSE node carries 36 fF of wiring, so the extracted pulses run 7 to 12% longer than the schematic's.

## Drawn core

The core is 86.5 by 46.0 um (3,981 um² from its GDS). The sensing group sits on the left: the array folded into four rows inside one p+ ring, with the switch and capacitor beside it, all inside a closed n-well ring on VDD and under a met5 plate on VSS. The plate carries on over the 1 um SENSE strap and the comparator, which stands beside the group with INM on the SENSE line. The divider stands beyond three gap tracks that carry MID, EN and VREF. VSS runs along the bottom edge and VDD along the top on met1.

`layout/hoist_core.tcl` draws it in 819 lines, against 1,325 for the earlier script, with one set of procedures for the kit's generated devices, wires, via stacks, guard rings and pins. It writes the GDS and a LEF in which every port is a pin on its metal and the rest is obstruction. Sign-off's lef check passes on it. The pins, from the LEF (um, origin at the lower left):

| Pin | Layer | Box | Edge |
|---|---|---|---|
| VDD | met1 | 0.000 44.950 57.495 45.950 | top |
| VSS | met1 | 0.000 0.000 86.505 1.000 | bottom, and the met5 shield |
| VREF | met2 | 31.410 44.370 31.710 45.950 | top |
| PRE_N | met2 | 30.620 23.825 30.920 45.950 | top |
| IBIAS | met2 | 57.405 0.000 57.705 12.480 | bottom |
| CMP | met2 | 59.895 0.000 60.195 13.120 | bottom |
| EN | met2 | 64.425 0.000 64.725 4.450 | bottom |
| MID | met3 | 63.425 0.000 63.725 6.850 | bottom |
| SENSE | met2 | 33.265 22.515 44.465 22.715 | inside, on the SENSE strap |

SENSE is labelled on its strap rather than brought to an edge, since a wire to the edge would add to its capacitance. SENSE and MID are there for the benches, and a chip connects neither.

![Drawn core, met5 shield outlined](doc/plots/hoist_core_layout.png)

The plot is made by `$PYTHON_EXE layout/plot_layout.py build/layout/hoist_core.gds doc/plots/hoist_core_layout.png`.

## Ports

| Port | Direction | Notes |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 1.0 V bench reference, about 1.6 uA into the divider while converting |
| IBIAS | input | 1 uA drawn out of the pin by an external sink; falls to VSS in idle |
| PRE_N | input | precharge while low, from the logic through a buffer |
| EN | input | high while converting |
| CMP | output | high once SENSE < MID; low in idle |
| SENSE, MID | probe pins of the core | the timed node and the divider's tap, for benches and the model; no load may be hung on them |
| clk, rst_n, req | logic inputs | 20 MHz clock, asynchronous reset, one conversion a rising req |
| count[19:0], valid, busy, overflow, error | logic outputs | held until the next request |

## Files

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells and hoist_core.spice, which joins them |
| layout/ | hoist_core.tcl (the Magic script of the drawn core), the shield check, the report and the plot |
| rtl/ | hoist_logic, hoist_ctrl, hoist_counter and the d_cosim wrapper |
| tb/ | the logic's self-checking testbench, the reset test and the gate-level activity testbench |
| model/ | hoist_model.py and the trim table |
| flow/ | the OpenROAD flow's script, config.mk, SDC, the flow report and the logic power script |
| benches/ | sign-off decks, their measurement code, and block benches in blocks/ |
| signoff/ | the configurations, copies of the locked limits and the pending list |
| tests/ | tests of the measurement code and planted faults |
| doc/ | datasheet, design review, failure notes, records of the corners, crossings, interface, power over temperature and the fs parameters, sweeps, the model's trim tables and plots |

## Bench CPU time

One ngspice thread a run, on the extracted core, read from the run folders of `signoff run signoff/hoist_therm.toml` in the CI run of commit 9736269 (wall time of each run, with other runs beside it on 8 cores).

| Bench | Run | Time |
|---|---|---|
| sensor | tt at 27 C (0.85 ms of co-simulation) | 50 s |
| sensor | ss, tt and ff at 90 C | 13 to 19 s |
| trim | one sample, five transients | 24 to 52 s |
| model | one run, one corner (CPU of one-thread reruns of commit bed32f0's decks) | 40 to 66 s |
| ripple | one corner and temperature | 28 to 271 s |
| supply | one corner and temperature | 9 to 26 s |
| resolution, conversion, power | one corner | 5 to 19 s |
| logic | both RTL benches in Icarus, no corner | 31 s |
| flow | report of the routed logic | 3 s |

`make flow` and `make blocks` were not timed in this run. Earlier they took 94 to 108 s (two threads) and about 150 s.

`make typ` took 25.3 s on a fresh clone of commit bed32f0 (23.8 s user and 1.7 s system CPU), with count 16440 and width 821.939 us. It takes 20,460 time points, about 1.2 a clock period, where the earlier analog clock's four breakpoints a period cost about 30 and held `make typ` at 6 min 18 s.

The CI run of commit 9736269 on a clean clone took 1663 s of wall time on 8 cores, against 1277 s for commit 4ed02c3. `signoff run signoff/hoist_therm.toml` took 528 s for its rows (472 s before, with seven rows fewer) and 568 s for its four planted faults (451 s), and `signoff run signoff/hoist_core.toml` 184 s (125 s). The tt, 27 C sensor run fell from 383 to 50 s, and the longest run is now the ripple bench at ss, 55 C (271 s). The other benches ran unchanged and still took longer than in the earlier run, which we did not look into further. On the compact core, `signoff run signoff/hoist_therm.toml --only spec` on commit cdfde8b took 334 s for its rows, and on commit bed32f0, whose model bench takes its block parameters at four temperatures and two more transients, 427 s.
