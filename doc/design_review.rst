Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the requirements and the plan alone. A second review of the plan added case S1, and a third, of the drawn core, the model and the logic's flow and power, added cases D1 to D5. Every number in the failing cases is a hand estimate from that reading. The last column names the run that now covers each case, and what the schematic gave there.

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
     - Only the dlclkp's CLK pin sees the free-running clock. req clocks a flag flop with D tied high, which opens the gate, and every other flop sits behind it (rtl/hoist_logic.sv).
     - Power row on routed gate-level power, still open because the flow is not built. The logic bench case with req at every clock phase is not built either.
   * - R2
     - Default switching activity carries 20 MHz through the clock gate and reports about 30 uW for the counter.
     - high
     - Logic activity will come from a simulated frame. The power bench prints the analog part apart (analog_uw).
     - Power row, open. The analog part is 0.082 uW (bench power, tt, 27 C, schematic).
   * - R3
     - Precharge at ss, 0 C, 1.98 V. With its body at VDD the switch threshold exceeds its 1.0 V drive, so SENSE never reaches VREF and the pulse reads hot with no flag.
     - high
     - The switch sits in its own n-well tied to VREF and precharges for 64 cycles.
     - Row precharge_slow (bench conversion, ss, 0 C): 0.001 mV. The discharge block bench at ss, 0 C and 1.98 V settles SENSE to 0.1 mV in 234 ns.
   * - R4
     - Model agreement. The array drains and the comparator input are a large and voltage-dependent share of SENSE, so a model that uses the MIM value alone misses 3%.
     - high
     - A block bench measures C(V) of the whole SENSE node with the comparator attached. The whole node is 400 fF at tt, of which the MIM is 89 fF and the comparator about 115 fF.
     - Block bench sense_cv. The model row is open because the model is not built.
   * - R5
     - ngspice's default gmin across each drain junction exceeds the real leakage at ss, 0 C and shortens the pulse by a third.
     - high
     - Every run sets gmin=1e-15, and the array is four wide devices with shared drains.
     - Block bench discharge at ss, 0 C: the width moves by 0.013% when gmin drops to 1e-16.
   * - R6
     - After an idle gap MID sits at VREF and SENSE at 0 V, so CMP is high during early precharge. A stop armed from the request ends every conversion at count 0.
     - medium
     - The stop is armed only from release, and error is set if CMP is high in either of the first two synchronised samples after it.
     - Rows flags_typ and flags_hot (bench sensor) show clean finishes. The logic bench cases with CMP high through precharge and falling one cycle before release are not built.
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
     - Block bench comparator: 50 ns at 50 mV/us at ff, 90 C, 0.3% of the 14.6 us pulse.
   * - R12
     - The locked rows cause 320 to 590 ngspice runs, and faults rerun their rows at every corner.
     - medium
     - Four wide array devices, only measured nodes saved, the fault aimed at the conversion bench.
     - CI wall time, printed by .ci/run.
   * - S1
     - Light from the scene adds photocurrent to the timed leakage. At about 1 W/m2 on 400 um of shared drains the extra current is about 16 pA, as large as the array's leakage at ss, 0 C. Every bench runs dark, so every row passes.
     - high
     - The drawn core must carry a continuous VSS metal shield over the array and switch, overlapping well past their edges, and an n-well ring around them to collect stray carriers, both inside hoist_core's DRC, LVS and extraction.
     - Still open, because the core is not drawn. A conversion run at ss, 0 C with 16 pA added on SENSE gave 6.1 ms against 11.4 ms dark, a reading about 8 C hot (tt, 0 C: 3.5 against 4.9 ms).
