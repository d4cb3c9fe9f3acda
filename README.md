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

`make typ` runs the whole sensor on transistors, co-simulated with its logic, at 27 C and the typical corner, and prints the pulse width and the count. `make check` is the whole test: the unit tests of the measurement code and every block bench at typical.

The project needs these tools: `signoff` (the sign-off command), ngspice 45 with d_cosim and Icarus Verilog 13, xschem, GNU make, Python 3 with pytest, and the sky130A kit under `$PDK_ROOT`. `signoff run signoff/hoist_therm.toml` is the sign-off, and only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the run ends SIGNOFF OPEN. CI (`.ci/run`) builds from source, runs `make check`, runs `signoff run` on every configuration in `signoff/` and prints the pending list.

## Results

Every figure below comes from `signoff run signoff/hoist_therm.toml` on the schematic netlists (xschem leaf cells with junction areas and estimated wire loads). Nothing is drawn or extracted yet. Mismatch rows use 8 fixed-seed samples at each corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Count less pulse width, 27 C, tt | -1 to 3 counts | 1.32 counts | tt |
| Count less pulse width, 90 C | -1 to 3 counts | 1.72 counts | tt, 90 C |
| Error after two-point trim, 0 to 90 C | 2.0 C (stretch 1.0 C) | 0.097 C | ss, sample 7 |
| Untrimmed spread, mismatch sigma | reported | 0.24 C | tt |
| Resolution at 90 C | 0.5 C/count | 0.084 C/count | ff, 90 C |
| Supply shift, 1.62 to 1.98 V | 1.0 C (stretch 0.5 C) | 0.0048 C | ff, 90 C |
| Ripple shift, 50 mV at 1 MHz | 0.5 C | 0.012 C | ss, 90 C |
| Conversion time, ss, 0 C, 1.62 V | 40 ms | 11.43 ms | ss, 0 C |
| SENSE below VREF at release | 1 mV | 0.001 mV | ss, 0 C |
| Power at 20 conversions/s | 3 uW | pending (analog part 0.082 uW) | tt, 27 C |

The power row needs routed gate-level power of the logic, and the model, logic bench and flow rows wait for those parts. `signoff/pending` lists each open row with its reason.

Pulse widths on the schematic from the trim bench at tt without mismatch are 4.93 ms at 0 C, 0.86 ms at 25 C, 35 us at 85 C and 28 us at 90 C. The fastest case is ff at 90 C with 14.6 us (292 counts), and the slowest is ss at 0 C with 11.4 ms.

## Ports

| Port | Direction | Notes |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 1.0 V bench reference, about 1.6 uA into the divider while converting |
| IBIAS | input | 1 uA drawn out of the pin by an external sink; falls to VSS in idle |
| PRE_N | input | precharge while low, from the logic through a buffer |
| EN | input | high while converting |
| CMP | output | high once SENSE < MID; low in idle |
| clk, rst_n, req | logic inputs | 20 MHz clock, asynchronous reset, one conversion a rising req |
| count[19:0], valid, busy, overflow, error | logic outputs | held until the next request |

## Files

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells and hoist_sensor.spice, which joins them |
| rtl/ | hoist_logic, hoist_ctrl, hoist_counter and the d_cosim wrapper |
| benches/ | sign-off decks, their measurement code, and block benches in blocks/ |
| signoff/ | the configuration, copies of the locked limits and the pending list |
| tests/ | tests of the measurement code and planted faults |
| doc/ | design review and failure notes |

## Bench CPU time

One ngspice thread a run, measured with `signoff sim` on this machine.

| Bench | Run | CPU |
|---|---|---|
| sensor | tt at 27 C (0.76 ms of co-simulation) plus tt at 90 C | 232 s |
| sensor | ff at 90 C | 20 s |
| trim | one sample at ss, five transients | 7 s |
| resolution | ss at 90 C | 3 s |
| supply | ss at 25 and 90 C | 10 s |
| ripple | ss at 55 and 90 C | 63 s |
| conversion | ss at 0 C | 5 s |
| power | tt at 27 C | 3 s |
| block benches | `make blocks` at one corner | about 15 s |

A whole `signoff run signoff/hoist_therm.toml` took 262 s of wall time for its rows and 24 s for its planted fault on 8 cores.
