# hoist-therm

hoist-therm is a leakage-timing temperature sensor, hard IP in SKY130 for an image-sensor chip. It sits beside the pixel array and reads die temperature for dark-current correction, from 0 to 90 C on a 1.62 to 1.98 V supply shared with column logic.

A pfet switch precharges the SENSE node to the 1.0 V bench reference VREF. An array of nfet_01v8_lvt devices held at VGS = 0 then discharges it by subthreshold leakage. A PMOS-input comparator flags the moment SENSE falls below MID, the mid-tap of a res_high_po divider across the same VREF, so the interval is a ratio and does not depend on VDD. A 20-bit counter times the interval with the 20 MHz clock. Temperature is read from ln(count) against 1/T, with a two-point trim at 25 and 85 C.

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

`make typ` builds the leaf netlists, the logic and the drawn core, then runs the whole sensor on transistors, co-simulated with its logic, at 27 C and the typical corner, and prints the pulse width and the count. `make check` is the whole test: the unit tests of the measurement code and every block bench at typical.

Other targets:

- `make layout` draws the core from `layout/hoist_core.tcl`, checks the light shield's geometry, runs sign-off's DRC, LVS and extraction on the core, and prints its area and the wiring capacitance of SENSE and MID.
- `make sweep TEMPS=0:90:10 NETLIST=schematic` (or `extracted`) records pulse width, count, trimmed reading and error against temperature at tt, ss and ff into `doc/sweep_NETLIST.txt`.
- `make blocks CORNER=ss` runs every block bench at a corner's supply and temperature, and `VDD`, `TEMP`, `RES` and `CAP` move it off them (doc/corners.rst).

The project needs these tools: `signoff` (the sign-off command), ngspice 45 with d_cosim and Icarus Verilog 13, xschem, Magic, GNU make, Python 3 with pytest and the klayout module, and the sky130A kit under `$PDK_ROOT`. `signoff run signoff/hoist_therm.toml` (the whole sensor) and `signoff run signoff/hoist_core.toml` (the drawn core) are the sign-off, and only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the run ends SIGNOFF OPEN. CI (`.ci/run`) builds from source, runs `make check`, runs `signoff run` on every configuration in `signoff/` and prints the pending list.

## Results

Every row of `signoff/hoist_therm.toml` simulates the drawn core as Magic extracts it (`build/extracted/hoist_core.spice`, with wiring capacitance), with the kit's buffers and bias sink around it. The extracted column comes from `signoff run signoff/hoist_therm.toml`. The schematic column comes from `signoff sim signoff/hoist_therm.toml BENCH --schematic` on the xschem leaf cells joined by `design/hoist_core.spice`, which carries no wire loads. Sign-off's own table calls both columns "on the schematic", but its run folders hold the extracted core for the first. Mismatch rows use 8 fixed-seed samples at each corner.

| Row | Limit | Schematic | Extracted | Where (extracted) |
|---|---|---|---|---|
| Count less pulse width, 27 C, tt | -1 to 3 counts | 2.03 | 1.12 | tt |
| Count less pulse width, 90 C | -1 to 3 counts | 1.82 | 1.60 | ff, 90 C |
| Error after two-point trim | 2.0 C (stretch 1.0 C) | 0.097 C | 0.132 C | ss, sample 5 |
| Untrimmed spread, mismatch sigma | reported | 0.24 C | 0.25 C | tt |
| Resolution at 90 C | 0.5 C/count | 0.085 | 0.076 | ff, 90 C |
| Supply shift, 1.62 to 1.98 V | 1.0 C (stretch 0.5 C) | 0.0044 C | 0.0035 C | tt, 90 C |
| Ripple shift, 50 mV at 1 MHz | 0.5 C | 0.0092 C | 0.0155 C | ss, 90 C |
| Conversion time, ss, 0 C, 1.62 V | 40 ms | 11.35 ms | 13.06 ms | ss, 0 C |
| Power at 20 conversions/s | 3 uW | pending (analog 0.081 uW) | pending (analog 0.091 uW) | tt, 27 C |
| SENSE below VREF at release (project row) | 1 mV | 0.0010 mV | 0.0011 mV | ss, 0 C |
| MID against VREF/2 (project row) | 0.2% | 0.018% | 0.021% | ss, 90 C |
| Flags after a conversion (project rows) | 0 | 0 | 0 | tt and 90 C |

`signoff run signoff/hoist_core.toml` passes: zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match, resolution 0.076 C/count at ff, 90 C, conversion time 13.06 ms at ss, 0 C and MID within 0.021% of VREF/2, with both of its planted faults caught.

The power row needs routed gate-level power of the logic, and the model, logic bench and flow rows wait for those parts. `signoff/pending` lists each open row with its reason.

Pulse widths at every corner from 0 to 90 C are in doc/sweep_schematic.txt and doc/sweep_extracted.txt. On the extracted core the fastest case is ff at 90 C with 16.07 us (323 counts), and the slowest is ss at 0 C with 13.06 ms. The drawn SENSE node carries 47 fF of wiring, so the extracted pulses run 11 to 15% longer than the schematic's.

## Drawn core

The core is 182.6 by 74.8 um. The sensing group (array, switch and capacitor) sits on the left under a met5 plate on VSS, which carries on over the SENSE strap and the comparator on the right. The divider stands above the gap between them, and a met3 rail under the parts carries VSS. Every port of the table below is a labelled pin on metal in the top cell, and SENSE and MID are pins too.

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
| benches/ | sign-off decks, their measurement code, and block benches in blocks/ |
| signoff/ | the configurations, copies of the locked limits and the pending list |
| tests/ | tests of the measurement code and planted faults |
| doc/ | design review, failure notes, corner and crossing records, sweeps and plots |

## Bench CPU time

One ngspice thread a run, on the extracted core, read from the run folders of `signoff run signoff/hoist_therm.toml` on this machine (wall time of each run, with other runs beside it on 8 cores).

| Bench | Run | Time |
|---|---|---|
| sensor | tt at 27 C (0.85 ms of co-simulation) | 383 s |
| sensor | ss, tt and ff at 90 C | 13 to 36 s |
| trim | one sample, five transients | 8 to 20 s |
| ripple | ss at 55 C | 164 s |
| supply, resolution, conversion, power | one corner | 3 to 10 s |
| block benches | `make blocks` at one corner, comparator_offset with 20 mismatch samples included | about 150 s |

A whole `signoff run signoff/hoist_therm.toml` took 480 s of wall time (385 s for its rows, 95 s for its two planted faults) and `signoff run signoff/hoist_core.toml` 96 s.

`make typ` took 6 min 18 s on the extracted core (6 min 7 s of CPU), against the target of one minute, which it misses. The sensor deck now caps the step at 50 ns and saves only the measured nodes, which took the schematic run from 3 min 41 s to 1 min 32 s of CPU with the count (15005) and the width (750.149 us) unchanged. What is left is about 30 time points a clock period from the four breakpoints of the bench clock's edges, over 17,000 periods, each on 138 extracted devices. doc/failures.rst keeps the attempts.
