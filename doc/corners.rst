Corners, crossings and mismatch
===============================

The block benches take their condition from ``benches/corner.py``, which reads the corners of
the locked limits and writes the kit's model set with ``corner_vdd``, ``corner_temp`` and
``corner_mismatch`` as parameters. ``make blocks CORNER=ss`` runs every block bench at the slow
corner's own supply and temperature, and ``VDD``, ``TEMP``, ``RES`` and ``CAP`` move a run off
them. The block benches' figures on this page come from the leaf schematics (xschem netlists with
junction areas), and the trim at the crossings from the drawn core.

Crossing runs
-------------

We ran each block's shortest bench once at the crossings that the specification's ranges allow.
The commands were run from the project's root, one condition at a time:

.. code-block:: sh

   make bench-discharge bench-divider bench-comparator CORNER=ss VDD=1.98
   make bench-discharge bench-divider bench-comparator CORNER=ff VDD=1.62
   make bench-discharge bench-divider bench-comparator CORNER=tt RES=high CAP=high
   make bench-discharge bench-divider bench-comparator CORNER=tt RES=low CAP=low
   make bench-discharge bench-divider bench-comparator CORNER=ss RES=low CAP=low
   make bench-discharge bench-divider bench-comparator CORNER=ff RES=high CAP=high

The discharge bench covers the switch, the array and the capacitor with a 5 fF stand-in for
the comparator's input, so its width is shorter than the whole sensor's. The first three rows
are the corners themselves, for comparison.

.. list-table:: Switch, array and capacitor (bench discharge)
   :header-rows: 1

   * - Condition
     - SENSE below VREF at release (mV)
     - Injection (mV)
     - Width to 0.5 V (us)
   * - tt, 1.8 V, 27 C
     - 0.0081
     - 0.547
     - 544.0
   * - ss, 1.62 V, 0 C
     - 0.001
     - 0.387
     - 8415.5
   * - ff, 1.98 V, 90 C
     - 0.234
     - 0.823
     - 10.17
   * - ss, 1.98 V, 0 C
     - 0.001
     - 0.420
     - 8416.5
   * - ff, 1.62 V, 90 C
     - 0.234
     - 0.782
     - 10.17
   * - tt, res and cap high
     - 0.0081
     - 0.523
     - 568.5
   * - tt, res and cap low
     - 0.0081
     - 0.571
     - 521.4
   * - ss, res and cap low
     - 0.001
     - 0.422
     - 7740
   * - ff, res and cap high
     - 0.234
     - 0.750
     - 11.13

.. list-table:: Divider (bench divider)
   :header-rows: 1

   * - Condition
     - Ratio error (%)
     - Settling (ns)
     - String (kOhm)
   * - tt, 1.8 V, 27 C
     - 0.013
     - 19.5
     - 616
   * - ss, 1.62 V, 0 C
     - 0.014
     - 23.5
     - 670
   * - ff, 1.98 V, 90 C
     - 0.014
     - 15.7
     - 563
   * - ss, 1.98 V, 0 C
     - 0.011
     - 23.4
     - 670
   * - ff, 1.62 V, 90 C
     - 0.017
     - 15.5
     - 563
   * - tt, res and cap high
     - 0.011
     - 24.2
     - 701
   * - tt, res and cap low
     - 0.015
     - 14.6
     - 526
   * - ss, res and cap low
     - 0.019
     - 14.6
     - 502
   * - ff, res and cap high
     - 0.011
     - 25.5
     - 752

.. list-table:: Comparator (bench comparator)
   :header-rows: 1

   * - Condition
     - Tail VSD at the crossing (V)
     - Delay, 50 mV/us ramp (ns)
     - OTA high level / gain-stage trip (V)
   * - tt, 1.8 V, 27 C
     - 0.896
     - 100.4
     - 0.889 / 0.572
   * - ss, 1.62 V, 0 C
     - 0.583
     - 109.5
     - 1.025 / 0.621
   * - ff, 1.98 V, 90 C
     - 1.273
     - 49.3
     - 0.689 / 0.501
   * - ss, 1.98 V, 0 C
     - 0.941
     - 105.9
     - 1.027 / 0.625
   * - ff, 1.62 V, 90 C
     - 0.915
     - 51.9
     - 0.687 / 0.496

The comparator holds no resistor or capacitor of the kit, so the res and cap crossings leave
its figures exactly as at the transistor corner, and they are not repeated.

What we read from these runs:

- No block stops working at a crossing. The switch settles SENSE to within 0.25 mV of VREF
  everywhere, the ratio stays within 0.02% of one half, and the tail keeps at least 0.58 V
  across it, against the 0.15 V that the pair needs.
- The slow corner at vdd_max is the switch's weakest case in the plan. It gave the same
  precharge and width as at vdd_min, because the switch's well sits on VREF, so VDD reaches the
  switch only through the driver's edge.
- The string falls to 502 kOhm at ss with res low, just above the 500 kOhm that the plan sets
  for VREF's load. No specification row depends on it, so no row was added.
- The fast corner with res and cap high lengthens the hot pulse from 10.2 to 11.1 us, which
  helps resolution. The slow corner with them low shortens the cold pulse by 8%, which helps
  conversion time. Neither case is a new worst, so the sign-off corners stand.

Trim at the crossings
---------------------

``make crossings`` runs the trim deck on the extracted core (``build/extracted/hoist_core.spice``)
without mismatch at eight conditions off the limits' corners, four at a time, and writes
doc/crossings_one_point.txt. Each condition gives its widths at 0, 25, 55, 85 and 90 C, the error
after the two-point trim at 25 and 85 C on analog widths (read at 0, 25, 55 and 90 C), and the
errors after a one-point trim on the logic's counts through the committed common intercept
(-26.1200, model/intercept.txt), trimmed at 25 C and read at 0, 55 and 90 C, or trimmed at 55 C
and read at 0, 25 and 90 C. These runs are records and no row reads them.

.. list-table:: Errors after trim, extracted core (C)
   :header-rows: 1

   * - Condition
     - Two-point
     - One-point at 25 C
     - One-point at 55 C
     - Width at 0 C (ms)
   * - tt, res and cap high
     - 0.059
     - 0.121
     - 0.169
     - 5.52
   * - tt, res and cap low
     - 0.056
     - 0.081
     - 0.082
     - 5.21
   * - ss, res and cap low
     - 0.123
     - 0.166
     - 0.203
     - 12.01
   * - ff, res and cap high
     - 0.033
     - 0.056
     - 0.065
     - 2.40
   * - ss at 1.98 V
     - 0.123
     - 0.143
     - 0.245
     - 12.71
   * - ff at 1.62 V
     - 0.029
     - 0.114
     - 0.088
     - 2.26
   * - sf, 1.8 V, res and cap nominal
     - 0.025
     - 0.199
     - 0.187
     - 1.67
   * - fs, 1.8 V, res and cap nominal
     - 0.380
     - 1.199
     - 1.031
     - 17.04

What we read from these runs:

- Every condition within the limits' process corners stays within 0.25 C after either one-point
  trim, and supply against temperature changes the errors little.
- The kit's fs corner is the outlier. It reads 1.199 C off after a 25 C trim, past the 1.0 C
  stretch and within the 2.0 C limit, and 0.380 C after the two-point trim. fs is not a corner
  of the specification, so no row was added. Its 17.0 ms pulse at 0 C and 1.8 V is a record of
  conversion time too: with the precharge and the logic's cycles a conversion takes 17.04 ms there,
  within the 40 ms limit that the specification sets at ss.

Which parameter moves the fs intercept
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

fs's own intercept on the trim bench is -26.388, 0.268 below A* and 0.278 below tt's, with a gain
of 6104 K against tt's 5705 K. ``make skew`` runs the typical corner at 1.8 V with one group of
the continuous models' parameters at a time taken from fs (doc/skew_fs.txt):

.. list-table:: Intercept moved from tt's by one group of fs parameters
   :header-rows: 1

   * - Parameters taken from fs
     - Intercept shift
     - Gain (K)
   * - pfet_01v8_lvt threshold (vth0 155 mV up)
     - -0.152
     - 5749
   * - nfet_01v8_lvt threshold (the array, 27 mV up)
     - -0.081
     - 6033
   * - junction capacitance (n+ to p-well 21% up, and the others)
     - +0.045
     - 5705
   * - nfet_01v8
     - -0.008
     - 5707
   * - pfet_01v8, both mobilities, nldd, n-well and drain resistance
     - 0.000 to +0.001
     - 5705

The largest single mover is the threshold of pfet_01v8_lvt, which is used only in the comparator
(its PMOS input pair and one bias device). It shortens the 85 C pulse by 2.8% and the 25 C pulse
by 0.3%, and the trim's lever turns that into -0.15 of intercept with almost no change of gain. A
change that grows with temperature this way points at the comparator's fixed delay or a leakage
path of the input devices rather than at capacitance, which would scale the pulse evenly. We did
not isolate which. The array's own threshold moves the gain by 330 K and the intercept by -0.08,
and the drain junctions' capacitance lengthens the pulse evenly by 4.7%, which raises the
intercept by 0.045. The groups do not add up exactly to fs's shift (-0.195 against -0.278),
because they interact and fs also loads its own special-cell and non-fet model files.

Comparator offset
-----------------

``bench-comparator_offset`` always runs with the kit's mismatch on (the deck stops when
``corner_mismatch`` is 0). Each figure is over 20 fixed seeds (1000 to 1019), with INM swept
through MID at the corner's supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Shift of the trip from 1.62 to 1.98 V, worst sample (mV)
   * - tt, 1.8 V, 27 C
     - -1.26
     - 2.68
     - 0.039
   * - ss, 1.62 V, 0 C
     - -0.82
     - 2.69
     - 0.040
   * - ff, 1.98 V, 90 C
     - -4.33
     - 2.66
     - 0.101

The sigma stays below the 3 mV that the pair was sized for. The mean is the systematic offset
of the OTA, which the two-point trim takes out together with the leakage law. Commands:
``make bench-comparator_offset CORNER=tt`` (and ``ss``, ``ff``).
