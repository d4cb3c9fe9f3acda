hoist-therm datasheet
=====================

hoist-therm is a leakage-timing temperature sensor, hard IP in SKY130 for an image-sensor chip. It sits beside the pixel array and reads die temperature for dark-current correction, from 0 to 90 C, on a 1.62 to 1.98 V supply shared with column logic.

Operation
---------

A pfet switch precharges the SENSE node to the reference VREF for 64 clock periods. The array of four nfet_01v8_lvt devices, held at VGS = 0, then discharges SENSE by subthreshold leakage, which roughly doubles every 8 to 10 C. The comparator raises CMP once SENSE falls below MID, the tap of a res_high_po divider across VREF. Both ends of the swing are fractions of VREF, so the pulse does not depend on VDD. The logic counts the pulse in periods of the 20 MHz clock.

The reading follows from ln(count) against 1/T. A two-point trim at 25 and 85 C fixes the offset and gain of that line for each part. A one-point trim fixes the gain alone, through an intercept that every part shares (see Accuracy).

.. code-block:: text

        VREF (1.0 V)                                  VDD 1.62..1.98 V
          |                                             |
   +------+---------+                          +--------+---------+
   |                |                          |                  |
 hoist_switch   hoist_divider (EN)        hoist_comparator (EN, IBIAS)
 (pfet, PRE_N)      | MID -------------------->+ INP              |
   |                                            |         CMP ----+---> hoist_logic
   +--- SENSE --------------------------------->+ INM                   clk, rst_n, req
   |                                                                    pre_n, en -> core
 hoist_cap (MIM)   hoist_array (nfet_01v8_lvt, VGS = 0)                 count[19:0], valid,
   |                 |                                                  busy, overflow, error
  VSS               VSS

The drawn core holds the switch, array, capacitor, divider and comparator under one met5 light shield on VSS. The logic is placed and routed from sky130_fd_sc_hd cells by the stock OpenROAD flow.

A conversion
------------

- A rising edge on req sets the request flag, which opens the clock gate. Only the gate's clock pin sees the free-running clock in idle.
- After two synchroniser stages the sequencer pulls pre_n low and en high for 64 periods (3.2 us), which precharges SENSE and turns on the divider and the comparator's bias.
- At release pre_n rises and the counter runs. It stops on the synchronised CMP, en falls, and valid rises two periods later, with count holding the pulse in clock periods plus 1 to 2.
- error is set when CMP is high in either of the first two samples after release, which means SENSE never sat above MID. overflow is set when the count saturates at 2^20 - 1 with CMP still low.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VREF
     - input
     - 1.0 V reference, about 1.6 uA into the divider while converting
   * - IBIAS
     - input
     - 1 uA drawn out of the pin by an external sink, which falls to VSS in idle
   * - PRE_N, EN
     - input
     - precharge (low) and enable (high), from the logic through buffers
   * - CMP
     - output
     - high once SENSE falls below MID, low in idle
   * - SENSE, MID
     - probe pins
     - the timed node and the divider's tap, for benches and the model; no load may be hung on them
   * - clk
     - logic input
     - 20 MHz free-running clock
   * - rst_n
     - logic input
     - asynchronous reset, active low
   * - req
     - logic input
     - one conversion a rising edge, ignored while busy
   * - count[19:0], valid, busy, overflow, error
     - logic outputs
     - held until the next request

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply VDD
     - 1.62 to 1.98 V, 50 mV of 1 MHz ripple allowed
   * - Reference VREF
     - 1.0 V through 1 kOhm, within 1.2% of its value at the trim
   * - Bias IBIAS
     - 1 uA, within 30%
   * - Clock
     - 20 MHz
   * - Conversion rate
     - up to 20 a second for the power figure
   * - Die temperature
     - 0 to 90 C
   * - Trim points
     - 25 and 85 C

Both ends of the swing are fractions of VREF, so VDD drops out of the pulse. VREF's own value does not, because the leakage at VGS = 0 barely follows the drain voltage, so the pulse grows with the swing VREF/2 (by 0.70 to 0.75% for each 1% of VREF). A change of VREF between the trim and a reading therefore reads as temperature. ``make interface`` moved VREF and IBIAS after each sample's own two-point trim, on the extracted core at tt and ss with two mismatch samples (doc/interface.txt, commit bed32f0):

.. list-table::
   :header-rows: 1

   * - Change after the trim
     - 0 C
     - 25 C
     - 55 C
     - 90 C
   * - VREF, per 1% (tt)
     - -0.092 C
     - -0.112 C
     - -0.139 C
     - -0.176 C
   * - VREF, per 1% (ss)
     - -0.087 C
     - -0.106 C
     - -0.131 C
     - -0.165 C
   * - IBIAS, 30% down (worst of tt and ss)
     - -0.005 C
     - -0.005 C
     - -0.008 C
     - -0.039 C
   * - IBIAS, 30% up (worst of tt and ss)
     - -0.002 C
     - -0.004 C
     - -0.004 C
     - +0.017 C

The shift is linear in VREF over 5% (0.913 C for 5% down at tt, 90 C). To keep the reading within 0.25 C of its trimmed value, IBIAS must stay within 30% of 1 uA, which spends 0.04 C, and VREF within 1.2% of its value at the trim, which spends 0.21 C. The allowance for VREF covers everything that moves it after the trim, its temperature coefficient included: over 0 to 90 C it allows 130 ppm/K if nothing else moves VREF. A smooth coefficient that is also present at the trim points is largely taken out by a two-point trim, which we worked out on the leakage law and did not simulate.

Corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high) and ff (1.98 V, 90 C, resistors and capacitors low). Rows read at other temperatures keep the corner's supply.

Results
-------

Every transistor row simulates the drawn core as Magic extracts it, with its wiring capacitance, and the kit's buffers and bias sink around it. Mismatch rows use 8 fixed-seed samples at each corner. The transistor and flow figures come from ``signoff run signoff/hoist_therm.toml --only spec`` on commit bed32f0. The model figures come from the model bench in that run, whose parameters are taken on the extracted core at the row's own corner, temperature and sample, with C(V), the trip and the comparator's delay at 0, 30, 60 and 90 C.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 18 12

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - Count less pulse width, 27 C, tt
     - -1 to 3 counts
     - 1.22
     - tt, 27 C
     - extracted
   * - Count less pulse width, 90 C
     - -1 to 3 counts
     - 1.85
     - ss, 90 C
     - extracted
   * - Error after two-point trim, read at 0, 25, 55 and 90 C
     - 2.0 C (stretch 1.0 C)
     - 0.128 C
     - ss, sample 3
     - extracted
   * - Untrimmed spread, mismatch sigma
     - reported
     - 0.37 C
     - tt
     - extracted
   * - Error after two-point trim, 0 to 90 C in 1 C steps
     - 2.0 C (stretch 1.0 C)
     - 0.121 C
     - ss, sample 5
     - model
   * - Error after one-point trim at 25 C on counts, read at 0, 55 and 90 C (project row)
     - 2.0 C (stretch 1.0 C)
     - 0.175 C
     - ff, sample 7
     - extracted
   * - Error after one-point trim at 55 C on counts, read at 0, 25 and 90 C (project row)
     - 2.0 C (stretch 1.0 C)
     - 0.278 C
     - ss, sample 3
     - extracted
   * - Error after one-point trim at 25 C, 0 to 90 C in 1 C steps (project row)
     - 2.0 C (stretch 1.0 C)
     - 0.173 C
     - ss, sample 3
     - model
   * - Corner's own intercept on counts against its committed one, without mismatch (project row)
     - 0.03
     - 5e-8
     - tt
     - extracted
   * - Model against transistors, pulse width
     - 3%
     - 0.26%
     - ff, 90 C
     - model and extracted
   * - Model against its own run's transients at 0 and 90 C, without mismatch (project row)
     - 0.5%
     - 0.26%
     - ff
     - model and extracted
   * - Resolution at 90 C
     - 0.5 C a count
     - 0.079
     - ff, 90 C
     - extracted
   * - Supply shift, 1.62 to 1.98 V
     - 1.0 C (stretch 0.5 C)
     - 0.0080 C
     - tt, 90 C
     - extracted
   * - Ripple shift, 50 mV at 1 MHz
     - 0.5 C
     - 0.0134 C
     - ff, 90 C
     - extracted
   * - Conversion time, ss, 0 C, 1.62 V
     - 40 ms
     - 12.71 ms
     - ss, 0 C
     - extracted
   * - Power at 20 conversions a second
     - 3 uW
     - 0.427 uW
     - tt, 27 C
     - extracted core and routed logic
   * - Power at 20 conversions a second (project row power_goal)
     - 1.0 uW
     - 0.427 uW
     - tt, 27 C
     - extracted core and routed logic
   * - Logic bench, failed checks
     - 0
     - 0 of 2775
     - RTL
     - Icarus
   * - Unknown outputs after reset
     - 0
     - 0 of 78 bits
     - RTL
     - Icarus
   * - Routed logic violations (routing, antenna, kit KLayout deck)
     - 0
     - 0
     - routed GDS
     - flow
   * - Setup slack, 5% derate
     - 0 ns
     - 18.96 ns
     - ss_100C_1v60
     - flow
   * - Hold slack, 5% derate
     - 0 ns
     - 0.110 ns
     - ff_n40C_1v95
     - flow
   * - SENSE below VREF at release
     - 1 mV
     - 0.0011 mV
     - ss, 0 C
     - extracted
   * - MID against VREF/2
     - 0.2%
     - 0.021%
     - ss, 90 C
     - extracted
   * - Flags after a conversion
     - 0
     - 0
     - tt, 27 and 90 C
     - extracted

``signoff run signoff/hoist_core.toml`` judges the drawn core alone: zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match, sign-off's lef check on the core's LEF, and the resolution, conversion time and MID rows on the extracted netlist.

Accuracy
--------

Each part can be trimmed at two temperatures or at one. Every figure below comes from the trim bench of ``signoff run signoff/hoist_therm.toml --only spec`` on commit bed32f0: transistor transients of the extracted core at 0, 25, 55, 85 and 90 C, 8 fixed-seed mismatch samples at each of tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Trim
     - Worst error
     - Run
   * - Two-point, 25 and 85 C
     - 0.128 C
     - read at 0, 25, 55 and 90 C (row trim_error)
   * - One-point, 25 C
     - 0.175 C
     - read at 0, 55 and 90 C (row one_point_error_25)
   * - One-point, 55 C
     - 0.278 C
     - read at 0, 25 and 90 C (row one_point_error_55)
   * - None
     - 0.37 C (sigma)
     - mismatch sigma at tt of the 55 C width read through the typical corner's nominal line (row untrimmed_sigma)

After the two-point trim the residual is the curvature of ln(width) against 1/T. On the model at 1 C steps it stays under 0.121 C at every corner and sample. The one-point errors are read on the logic's counts N / f, exactly as a tester reads them.

One-point trim
~~~~~~~~~~~~~~

Across process the gain B of ln(t) = A + B/T follows the array's threshold, while the intercept A, the pulse extrapolated to 1/T = 0, hardly moves. A* is taken from the transistors. The trim bench runs the extracted core at tt, ss and ff, each at its own supply without mismatch, and each corner's line is fitted at 25 and 85 C on the logic's mean count, the width in clock periods plus 1.5 (the count's floor and its two synchroniser cycles averaged over the clock's phase). ``make trim T1=25 T2=85`` writes the lines, their mean A* and the widths that they come from into model/intercept.txt. With t = N / f in seconds and T in kelvin:

.. list-table::
   :header-rows: 1

   * - Corner
     - Intercept A
     - Gain B (K)
   * - tt, 1.8 V
     - -26.1097
     - 5704.6
   * - ss, 1.62 V
     - -26.0982
     - 5938.9
   * - ff, 1.98 V
     - -26.1521
     - 5479.7
   * - A*, the mean
     - -26.1200
     -

A* is defined by the trim at 25 and 85 C. ``make trim`` at other points prints its tables and leaves the file alone, and every reader of the file refuses one whose trim points differ. The model's own lines at 1 C steps are in doc/trim_model.txt, and its one-point table reads through the same A*.

The tester follows these steps:

1. Hold the die at a known temperature T1 and run one conversion, which gives the count N1.
2. Take the pulse t1 = N1 / f, with f the clock frequency (20 MHz).
3. Store B = (T1 + 273.15) (ln t1 - A*) with A* = -26.1200.

The part then reads T = B / (ln(N / f) - A*) - 273.15 from a count N. A trim at 55 C uses the same constant. The one-point rows read the trim bench's counts in exactly this way.

An error in the tester's own temperature passes into the reading scaled by the absolute temperature. If the die sits 1 K warmer than the tester believes during a trim at 25 C, every later reading is low by (T + 273.15) / 298.15 K, which is 0.92 K at 0 C and 1.22 K at 90 C. After a trim at 55 C the factor is (T + 273.15) / 328.15 K, 0.83 at 0 C and 1.11 at 90 C.

A* is a property of the kit's models, not a measured one. It must be confirmed on silicon by a two-point trim of a first lot, whose intercepts give the A* for production. The row intercept_shift holds each corner's own intercept on the trim bench, without mismatch, within 0.03 of the one committed for it beside A*, which is a change of the pulse by 3.05% at fixed gain. ``make crossings`` records the one-point errors away from the three corners (doc/corners.rst).

The comparator's offset is taken out by the trim together with the leakage law. On the leaf schematic, over 20 seeds, its mean is -1.26, -0.82 and -4.33 mV at tt, ss and ff with a sigma of 2.68, 2.69 and 2.66 mV (``make bench-comparator_offset``, doc/corners.rst). On the extracted core without mismatch the model bench reads the trip 1.31, 0.84 and 4.50 mV above MID at tt 27 C, ss 0 C and ff 90 C (``make trim T1=25 T2=85`` on commit 67b53a4), the same size as the schematic's mean with the opposite sign convention.

Noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The model bench adds three voltage variances on SENSE at the trip and divides their root by the ramp's slope and the pulse's temperature slope:

- the comparator's input-referred noise over its bandwidth, from .noise on the extracted core with SENSE held by a source;
- kT/C of the precharge on SENSE;
- the shot noise of the array's leakage, q Q / C^2 for the charge Q that the pulse removes, which .noise cannot see while SENSE is held. The array runs in weak inversion with its drains far above kT/q, so its current carries full shot noise, 2qI, and SENSE integrates it over the whole pulse. Over the swing dV at a fixed C this is q dV / C, larger than kT/C by q dV / kT: 16 to 21 from 90 to 0 C at the 0.5 V swing.

In ``signoff sim signoff/hoist_therm.toml model --samples 0 --at temp=0,25,27,90`` on commit 7b649ad (extracted core, tt, ss and ff each at its own supply, without mismatch), the estimate is 0.012 to 0.024 C of reading sigma: 0.012 C at ss, 0 C, 0.015 C at tt, 27 C and 0.024 C at ff, 90 C, the largest. In the parameter files of the runs at tt, 27 C, ss, 0 C and ff, 90 C the shot term is the largest, 445 to 465 uV at the trip against 84 to 113 uV for the comparator and 94 to 113 uV for kT/C. No row of the specification reads noise.

.. figure:: plots/pulse_width.png

   Pulse width against temperature at tt, ss and ff, each at its own supply without mismatch. Points are transistor transients of the extracted core from ``make sweep NETLIST=extracted`` (doc/sweep_extracted.txt). Lines are the model at 1 C steps from ``make trim T1=25 T2=85`` (doc/trim_model.txt).

.. figure:: plots/trim_error.png

   Error after a two-point trim at 25 and 85 C and after a one-point trim at 25 C through A*, each at its own supply without mismatch. Lines are the model at 1 C steps from ``make trim T1=25 T2=85`` and ``make trim T1=25`` (doc/trim_model.txt, doc/trim_one_point.txt), whose parameters, C(V) and the comparator's delay among them, are taken at 0, 30, 60 and 90 C. Points are the transistor sweep of the extracted core from ``make sweep NETLIST=extracted``, read through the same two-point trim (filled) and through the same A* (open, doc/sweep_extracted_one_point.txt). The steps at ff above 60 C are the count's quantisation, since the pulse there is 300 to 1400 counts.

Power and time
--------------

At 20 conversions a second the sensor draws 0.427 uW at tt, 27 C, in the run named under Results. The analog core takes 0.089 uW from a transistor transient of one conversion and an idle window. The routed logic takes 0.339 uW from OpenSTA's report_power on its extracted parasitics, with activity from a gate-level simulation of one conversion of the same run's count and of an idle window, composed into a 50 ms frame. The input ports' nets, which no cell drives, are added from their wire capacitance.

The free-running clock reaches only an or2_1 placed beside the clk pin, which holds the gated clock high in idle. Behind it the sequencer and the counter's upper groups (bits 4 to 7, and 8 to 19) have their own kit clock gates, so only the counter's low 4 bits and the CMP synchroniser are clocked every period while the pulse is timed. The table gives report_power's groups before this split (the CI run of commit 0446815, on the earlier core's count) and after (the spec run of commit cdfde8b, whose power figure the run under Results repeats to the digit).

.. list-table::
   :header-rows: 1

   * - Window
     - Group
     - Before
     - After
   * - conversion
     - sequential
     - 37.3 uW
     - 6.77 uW
   * - conversion
     - clock
     - 16.3 uW
     - 3.58 uW
   * - conversion
     - combinational
     - 3.0 uW
     - 2.64 uW
   * - idle
     - clock gate on the free-running clock
     - 0.52 uW
     - 0.0025 uW
   * - idle
     - clk port net
     - 0.69 uW (10.7 fF)
     - 0.120 uW (1.86 fF)
   * - frame
     - logic, averaged
     - 2.17 uW
     - 0.339 uW
   * - frame
     - sensor, averaged
     - 2.27 uW
     - 0.427 uW

A conversion at 27 C takes 53.8 nJ before (the logic's 58.0 uW over 848.6 us and the analog core's 4.6 nJ, CI run of commit 9736269) and 15.3 nJ after (the logic's 13.1 uW over 825.7 us and the analog core's 4.43 nJ).

A conversion takes at most 12.71 ms, at ss, 0 C and 1.62 V: the 64-period precharge, the pulse and 8 periods of the logic's synchronisers. At tt, 27 C it takes 0.83 ms, and at ff, 90 C 19 us, in the run under Results. The kit's fs corner, which the specification does not name, gives the longest pulse: 17.04 ms at 0 C and 1.8 V, a record from ``make crossings`` on commit bed32f0 (doc/corners.rst).

Power over temperature
~~~~~~~~~~~~~~~~~~~~~~

The count, and so the logic's switching energy, follows the pulse, while leakage grows with temperature. ``make power-corners`` records each corner at its own supply and temperature, with one conversion in a 50 ms frame (doc/power_corners.txt, commit bed32f0). The analog core comes from the power bench's transistor transient at that corner. The logic's switching comes from report_power on the routed netlist at the nearest Liberty corner of the kit, with that corner's own count. The logic's leakage comes from a transient of the routed gate netlist on the kit's cell netlists with the clock held low, and the running clock's cost in idle from a transient of the clk net and the first clock gate.

.. list-table::
   :header-rows: 1

   * - Corner
     - Count
     - Energy a conversion
     - At 20 a second
     - Idle
     - Liberty for switching
   * - ss, 0 C, 1.62 V
     - 254,202
     - 184.6 nJ (analog 60.4, logic 124.2)
     - 3.75 uW (analog 1.21, logic 2.54)
     - 0.072 uW
     - ss_n40C_1v60
   * - tt, 27 C, 1.8 V
     - 16,440
     - 15.3 nJ (analog 4.44, logic 10.8)
     - 0.396 uW (analog 0.089, logic 0.307)
     - 0.092 uW
     - tt_025C_1v80
   * - ff, 90 C, 1.98 V
     - 314
     - 0.556 nJ (analog 0.116, logic 0.441)
     - 0.187 uW (analog 0.005, logic 0.182)
     - 0.174 uW
     - ff_100C_1v95

Power is highest when cold, where the counter runs for 254,202 periods and the logic's switching dominates. At ss, 0 C it is 3.75 uW, above the 3 uW that the specification sets at tt, 27 C, where the row holds. When hot, the idle logic dominates. At ff, 90 C it is 0.174 uW of the 0.187 uW: 0.096 uW charges the clk net, 0.073 uW is leakage, the largest share of it in the 45 reset flops (30 nW), and 0.005 uW goes to the first clock gate. The analog core idles at 2.5 nW there.

The kit's ff_100C_1v95 Liberty gives 3.06 uW of leakage for the same netlist, where its transistor models give 0.129 uW at the Liberty's own 100 C and 1.95 V, 24 times less (one dfrtp_1 leaks 1.25 nW on transistors against 26 to 44 nW in the Liberty). The table uses the transistor figure, since the core's own rows are judged on the same models. At tt the two agree within 2 times, and the tt row uses report_power throughout, which reads 0.124 uW of idle against 0.092 uW on transistors, mostly from the clk net's capacitance (1.86 fF in the SPEF against 1.38 fF in the transistor deck). At ss the kit's model of one hvt pfet size (W 0.42, L 0.5 um, used only by the two dlygate4sd3_1 hold buffers) fails to load in ngspice, so those two cells are ideal buffers in the ss leakage run, and their leakage is bounded at 2.8 pW on the tt models.

.. figure:: plots/power_corners.png

   Power at 20 conversions a second (left) and idle (right) against temperature, each corner at its own supply, analog core and routed logic apart, from ``make power-corners`` (doc/power_corners.txt).

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - Drawn analog core
     - 86.5 by 46.0 um (3,981 um²)
   * - Routed logic
     - 65.2 by 65.2 um

The core's LEF (build/layout/hoist_core.lef, written by the layout script) gives every port as a pin on its metal and the rest as obstruction, and sign-off's lef check passes on it. Boxes are in um from the lower left corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Box
     - Edge
   * - VDD
     - met1
     - 0.000 44.950 57.495 45.950
     - top
   * - VSS
     - met1
     - 0.000 0.000 86.505 1.000
     - bottom, and the met5 shield
   * - VREF
     - met2
     - 31.410 44.370 31.710 45.950
     - top
   * - PRE_N
     - met2
     - 30.620 23.825 30.920 45.950
     - top
   * - IBIAS
     - met2
     - 57.405 0.000 57.705 12.480
     - bottom
   * - CMP
     - met2
     - 59.895 0.000 60.195 13.120
     - bottom
   * - EN
     - met2
     - 64.425 0.000 64.725 4.450
     - bottom
   * - MID
     - met3
     - 63.425 0.000 63.725 6.850
     - bottom
   * - SENSE
     - met2
     - 33.265 22.515 44.465 22.715
     - inside, on the SENSE strap

SENSE stays inside, because a wire to an edge would add to its capacitance. A chip connects neither SENSE nor MID.

.. figure:: plots/hoist_core_layout.png

   The drawn core from ``make layout``, with the met5 shield outlined. The sensing group is on the left, the comparator in the middle and the divider on the right, with VSS along the bottom edge and VDD along the top.

The plots are drawn by ``make plots`` (doc/plots.py) from the recorded tables and the core's GDS.
