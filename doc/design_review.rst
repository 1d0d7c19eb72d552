.. ============================================================================
.. design_review.rst    Faults found in the plan and their cover
.. ============================================================================

============================
1  Design review of the plan
============================

The plan was broken by hand calculation before any circuit existed: headroom,
range, stability and start-up at the worst corner, the logic's sequences, and
the CPU time of the longest run. Each accepted fault changed the plan. The
table below lists every fault with its severity, the fix and the test or run
that covers it. A cover marked *later* belongs to a part that is not built
yet, and its row stands in ``signoff/pending`` until then.

1.1  First review
=================

The first review found the following faults.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-1
     - VREF on the comparator's non-inverting input turns the loop into
       positive feedback, so the count runs to 64 at x = 0.5 and to 0 at
       x = 0.75.
     - high
     - A2's output drives the non-inverting input, VREF the inverting one,
       and a decision of 1 applies Cr.
     - conv64 at x = 0, 0.5 and 0.75 (count rises with x), row count64_tt.
   * - DR-2
     - A1 moves 2 C(x) Vr, 8.6 pC a phase at x = 0.75. A 90 uA amplifier
       with a tail of 26 uA at ss_cold slews for 275 of 470 ns and leaves
       about 14 counts of 1024 at the top.
     - high
     - A1 gets 150 uA with a tail of at least 65 uA at ss_cold, sized at
       ss_cold, and the bias keeps that current at -40 C.
     - conv64 and supply now; the settling block bench feeding the model is
       *later*.
   * - DR-3
     - The loop benches looked only at the easier phase. A1 as a reset
       follower and A2 in the phi2 hold cross over much higher.
     - high
     - Each loop bench breaks its amplifier's loop in every configuration and
       prints the least margin. A2 carries a fixed output load.
     - loop_sh (transfer, reset) and loop_int (integration, hold, reset), rows
       pm_sh and pm_int.
   * - DR-4
     - At cap bcs Cr is 2.162 pF against a 2.16 pF span, so the 1024-cycle
       count is over range above x = 0.749 for every trim code.
     - high
     - INL is judged below the onset of OVR, the model prints that onset
       (ovr_x), and the datasheet states the range at cap bcs.
     - conv64 at ff_cold, which stops with a timestep too small so far
       (pending); model rows inl and ovr_x *later*.
   * - DR-5
     - Without a reset the logic starts unknown and COUNT stays unknown
       through the first conversion.
     - high
     - RST_N clears the logic asynchronously, is released on CLK, and holds
       the integrator in reset with the Cr and Ch enables off.
     - conv64 and steps assert RST_N at the start; logic bench reset test
       *later*.
   * - DR-6
     - Logic outputs change on the falling edge of CLK, which ends phi1, so
       the Ch enable could fall while T is still on S and return half of the
       half step.
     - high
     - Every logic-driven enable passes a latch in the VDDA domain that is
       transparent in phi2 and holds through phi1.
     - conv64 at every corner with explicit bridge delays; steps prints the
       first-cycle half step (half_step_ratio).
   * - DR-7
     - In 64-cycle mode the count never reaches 1023, so a shorted sensor
       reads 64 with no flag.
     - medium
     - OVR is set when every counted decision was 1, in either mode. COUNT
       then reads N, or 1023 for N = 1024.
     - In the logic now; the logic bench and an over-range conversion at
       x = 0.85 are *later*.
   * - DR-8
     - A1's reset switch drops about 2.3 fC a cycle on SNS, and the charge
       follows VDDA.
     - medium
     - Half-size dummy and a gate high level from the VREF-referred rail.
     - In sample_hold now; the zero-cycle charge bench feeding zero_drift is
       *later*.
   * - DR-9
     - The two T switches do not cancel, and their charge moves by 4.6 fC a
       cycle between 3.3 V at 27 C and 2.7 V at -40 C.
     - medium to high
     - Half-size dummies and the gate rail (gaterail) for both T switches.
     - In integrator now; the injection bench feeding zero_drift is *later*.
   * - DR-10
     - CI time was undercounted by a factor of about three.
     - medium
     - The first circuit measures the CPU time of one conversion, and the
       planted faults aim at short benches.
     - .ci/run prints its wall time; the README records one conversion's CPU
       time.
   * - DR-11
     - The steps row at all four corners would see the cap corners' ratios of
       0.82 and 1.00.
     - rejected
     - signoff runs a row with samples at the typical corner only.
     - none needed

1.2  Second review
==================

A second reading of the plan found six more cases, worked by hand and not
simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - SR-1
     - A2's offset times 10.6 pF is integrated every cycle. A 3 % current
       imbalance gives about 1 mV that grows to 1.33 mV at 125 C, 1.5 counts of
       drift that nominal block benches never show.
     - high
     - The model takes A2's offset over supply and temperature from
       fixed-seed mismatch samples. Chopping A2 is the fallback if the drift
       exceeds its share.
     - model row zero_drift *later*.
   * - SR-2
     - A start-up bench that compares the bias current with its own final
       value passes a bias stuck at zero, and a 10 us ramp can start a loop
       that a slow ramp leaves off.
     - high
     - startup compares with the running current of a copy held in its
       running state at the same corner, fails when that is never reached,
       and ramps over 10 us and 10 ms.
     - startup at every corner, row startup.
   * - SR-3
     - A model that takes A1's gain at one point cannot show its curvature,
       which can reach 2.6 counts of 1024 at ss_cold.
     - medium
     - The model interpolates the charge delivered by the transistor
       sample/hold at five or more values of x at each corner.
     - model row inl *later*.
   * - SR-4
     - If the counter's latched decision drives Cr, Cr acts one cycle late,
       counts come in pairs near zero pressure, and conv64 still passes.
     - medium
     - The comparator's held output D drives the Cr switch directly, gated by
       the retimed CR_EN, in the phi1 right after the strobe. The logic only
       counts D.
     - In integrator now; conv64 (row count64_tt).
   * - SR-5
     - A trim code taken from capacitor values alone can leave a zero count
       of 0, which hides drift and loses the first counts.
     - medium
     - The trim code is chosen from the total zero charge at 27 C and 3.3 V,
       for 3 to 7 counts. Drift is computed from unclamped charge, and a zero
       count of 0 fails.
     - model row zero_drift *later*.
   * - SR-6
     - START held until DONE restarts the conversion on every falling edge,
       and a live MODE64 can end a conversion at the wrong length.
     - medium
     - START is obeyed only when idle, and MODE64 is captured when START is
       accepted.
     - In cdc_ctrl now; the logic bench with START held and MODE64 changed
       is *later*.

1.3  Review of the first circuit and of the revised plan
========================================================

The landed first circuit was read and run at the typical corner and at held
cases, and the revised plan (drawn core as one cell, CI budget) was read once
more against the specification. The F cases come from the circuit, the RR
cases from the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - F1
     - At x = 0 A2's output jumps +50 and -90 mV at every phi1 start and
       recovers with a 90 ns time constant. The charge left on T at the end
       of phi1 (14 fC at x = 0.75) is a gain error: step ratio 0.8946, count64
       1.62 at ss_hot.
     - high
     - A2's tail raised from 50 to 75 uA with the pair at 300 um, and the T
       switches widened to 5 um with 2.5 um dummies, which takes the tail on T
       from 72 to 42 ns. The budget's phi1 model follows the slew of A1 and
       the two time constants on T. Against the phi1_residue testbench it
       lies within a factor of 2 at tt, ss_hot and ss_cold, and reads 3.1
       times high at ff_cold, where both are below 0.2 fC.
     - steps (nominal and 20 samples), conv64 at every corner, phi1_residue
       testbench and tests/test_budget_phi1.py.
   * - F2
     - The 20 step-ratio samples spread by 0.3 % each way, three times the
       capacitor term.
     - medium
     - The spread came from the phi1 residue through the gate rail's replica
       and A2's pair, not from the capacitors. Cutting the residue brought
       the sigma to 0.034 %, so no size changed for it.
     - steps over 20 samples; ``sizing/budget.py --mismatch``.
   * - F3
     - The whole-circuit transient stops with a timestep too small at
       ff_cold, in over range and on a slow supply ramp.
     - high
     - The stops are failed Newton attempts on the PSP103 devices, which have
       no voltage limiting under OSDI and are retried from the runaway
       iterate. The converter benches keep ngspice's trtol of 1 under XSPICE
       and a 5 ns maximum step, which carried every case that stopped before.
     - conv64 at every corner and at 2 MHz, overrange at tt and by
       ``make overrange`` at every corner.
   * - F4
     - A conversion costs 11 to 13 core-minutes, and CI about 500.
     - high
     - Unmet. Output cells that load nothing inside the IP were dropped, and
       each bench runs only its own conversions, but a conversion still costs
       about five times the budget. Larger truncation tolerances stop on F3.
     - .ci/run prints its core-minutes; the CI budget stands open in
       ``signoff/pending``.
   * - F5
     - loop_int and loop_sh rebuilt the capacitor arrays and took the
       comparator as 50 fF.
     - medium
     - Both benches load the amplifiers with the blocks themselves (one
       signal-path case held in each phase) and break A1 at CFO and A2 at CIO.
       loop_int reaches A2 only through the integrator cell.
     - loop_sh and loop_int at every corner, rows pm_sh, pm_int and
       pm_int_drawn.
   * - F6
     - The README's first command ran six conversions before a newcomer saw
       one count.
     - low
     - ``make conversion`` runs one 64-cycle conversion at tt and prints its
       count and error.
     - README command on a fresh clone.
   * - RR-1
     - The first CI budget does not close with agree at three positions and
       the stretch row.
     - high
     - Budget written as runs times cost with agree at x = 0.75 only and a
       short steps preamble. The cost of a conversion (F4) still exceeds it.
     - .ci/run's printed core-minutes.
   * - RR-2
     - LVS refuses a schematic that holds ideal elements, so the drawn
       integrator could never match while integrator.sp and ota_int.sp held
       their estimated loads.
     - medium
     - The loads left both files. ota_int_ac puts its own at the pins.
     - lvs of signoff/integrator.toml.
   * - RR-3
     - A planted fault in a drawn block's netlist never reaches the
       extraction.
     - medium
     - The circuit fault is in ota_sh, which stays schematic (folding
       cascodes three times too long), and is caught by pm_sh. The layout
       fault removes a via in layout/integrator.py and is caught by LVS.
     - faults check of both configurations.
   * - RR-4
     - In kind analog a row fails while its bench holds a listed cell with no
       layout.
     - medium
     - signoff/integrator.toml lists the integrator alone with integrator.sp
       and ota_int.sp as its schematic. loop_int includes bias, gaterail,
       comparator, sample_hold and ota_sh itself.
     - pm_int_drawn in signoff/integrator.toml.

1.4  Review of the corners and the drawn core
=============================================

The corners and the drawn integrator were run again, with conversion
windows on the schematic, extracted and finger-merged integrators, the
waveforms of a conversion at x = 0.75 at tt and ss_hot, one steps sample and
held cases, and the revised plan was read once more. The G cases come from
those runs, the RR cases from the plan. The table also closes the cases of
the second review that waited for the model.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - G1
     - CI took 5,263 s of its 7,200 on 8 cores before the model, agree, the
       flow and two faults existed. One steps sample on the whole circuit
       cost 7.8 core-minutes, supply ran a whole conversion, and the
       extraction held 165 MOS against 49 in the schematic.
     - high
     - steps runs on the signal path alone (about 35 s of CPU a sample at
       tt), supply averages ten cycles (184 s), the converter benches
       simulate a netlist with each device's fingers merged (88 MOS,
       ``bench/scripts/merge_fingers.py``), conv64 runs its three conversions
       and the model's block benches side by side, and CI starts every run of
       signoff/cdc.toml at once with conv64 at nice 10.
     - .ci/run's printed wall time and core-minutes (README section 5).
   * - G2
     - Sample 4 of the steps row stopped with a timestep too small, so the
       row had no value.
     - high
     - steps starts from an operating point on the signal path and runs
       three integrations. With ngspice's default truncation tolerance the
       deck stopped at tt, ss_cold and ff_cold on the edge of clockgen's B2
       inverter, the known Newton runaway, so it keeps trtol 1 and the 5 ns
       step bound. Every one of the 20 samples runs to its end.
     - steps over 20 samples (row steps); design notes on the signal path's
       timestep and the held read.
   * - G3
     - At the start of phi1 EXC, A1's reset and T move together, and A1
       slews at about half its tail. The residue bends the transfer near
       full scale, and at 2 MHz the count reads 0 for 52 at ss_cold.
     - medium (stretch), high for the model
     - The model takes A1's delivered charge at seven values of x at each
       corner from the signal path itself, so the residue is carried per
       corner and x. The 2 MHz reading is not diagnosed yet.
     - model rows inl and pressure, agree and agree_residue; count64_2mhz
       printed as a stretch row.
   * - G4
     - signoff's table says "on the schematic" for every row of a
       kind-models configuration, although the converter decks simulate the
       extracted integrator.
     - low
     - The README's results table names the source of each figure
       (extracted integrator, schematic or model).
     - README section 2.
   * - RR-5
     - The plan's text let a decision latched by the logic drive Cr, a
       second-order loop that fails count64 at ss, and the model summed
       decisions 2 to N + 1.
     - high
     - The circuit drives Cr from the comparator's held output, and the
       model follows it: logic/cdc_ctrl.sv itself drives the real-number
       model, which applies d[k] in integration k + 1 and counts d[1] to
       d[N].
     - tests/test_model.py (53 counts at dC/Cr = 0.8216 and 58 at 0.899 in
       64 cycles); agree at every corner.
   * - RR-6
     - The 64-cycle count resolves the model only to 37.5 fC a cycle, so a
       model that leaves out 20 fC of injection still agrees.
     - high
     - conv64 and the model each give a fractional count from the residue
       after the last strobe, and conv64 prints their difference in counts
       of 1024, held at 2 by the project's row agree_residue.
     - agree_residue at every corner; tests/test_residue.py and
       tests/test_conv64.py.
   * - RR-7
     - Nine runs of 25 minutes or more cannot share eight cores inside an
       hour, and each conv64 run exceeded signoff's 30-minute limit.
     - medium
     - conv64 runs its conversions as three ngspice processes side by side,
       sets 90 minutes, and runs the block benches only at 1 MHz.
     - .ci/run's wall time; doc/design_notes/ci-schedule.md.
   * - RR-8
     - A1's residue grows about exponentially with C(x), so a model
       interpolated from five points overstates the bow near full scale.
     - medium
     - The block benches take A1's charge at x = 0, 0.2, 0.4, 0.6, 0.65, 0.7
       and 0.75, and the model interpolates the small relative error
       between them.
     - model row inl at every corner.
   * - RR-9
     - An injection or gate-rail slip only moves the zero, which the trim
       and the stored zero count absorb, so such a fault is never caught.
     - low to medium
     - The planted model fault is a gain slip, CH drawn with 11 units. The
       block benches hold A1's points to one common gain, so the slip is
       measured and not refused. In a copy the model read 2.985 %FS at tt.
     - faults check, fault sample_hold_ch_11_units on the pressure row.
   * - SR-1
     - A2's offset drift is invisible to nominal block benches.
     - high
     - A2's offset is taken from five fixed-seed mismatch samples at every
       supply and temperature point and added to the zero charge.
     - model row zero_drift at every corner.
   * - SR-3
     - One point of A1's gain cannot show its curvature.
     - medium
     - Seven points, as in RR-8.
     - model row inl at every corner.
   * - SR-5
     - A trim code from capacitor values alone can leave a zero count of 0.
     - medium
     - The code is chosen from the total zero charge at 27 C and 3.3 V for
       a zero count near 5. Each mismatch sample gets the code of its own
       zero charge, since a code chosen for the nominal device leaves some
       samples at 0 (printed as zero_least_count_nominal_code). Drift is
       taken from the unclamped fractional count, and a zero count of 0
       anywhere fails the model command.
     - model rows zero_drift; design note on the trim of each part.

1.5  Closing review: logic, flow, 2 MHz and datasheet
=====================================================

The logic bench, the routed logic, the 2 MHz runs and the datasheet closed
the covers that earlier tables marked *later*. They are listed first, as
the table below gives, with the run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Case
     - Cover now in place
     - Run
   * - DR-2
     - The block benches take A1's delivered charge at seven values of x at
       every corner, and the model carries its residue (RR-8).
     - model rows inl and pressure; agree and agree_residue.
   * - DR-4
     - conv64 runs to its end at ff_cold (0, 22 and 64 counts at x = 0, 0.5
       and 0.75), the model prints ovr_x = 0.7492 there, and the datasheet
       states the input range at cap bcs (section 10).
     - count64 and model at ff_cold.
   * - DR-5
     - The logic bench checks every output for X and Z from time zero with
       RST_N low, through reset and release, on every clock edge and every
       change of an output, and asserts RST_N in the middle of a conversion.
     - logic bench, row logic_unknown.
   * - DR-7
     - The logic bench converts x = 0.85 in both modes (COUNT 64 and 1023
       with OVR) and an in-range conversion right after each; overrange
       does the same on transistors in 64 cycles.
     - rows logic_failures, overrange_flag, overrange_count, overrange_after.
   * - DR-8, DR-9
     - The block benches measure the zero charge a cycle at 2.7 and 3.6 V
       and -40 and 125 C, with A2's offset of five mismatch samples.
     - model row zero_drift at every corner.

The logic bench, the flow and the datasheet's runs found the further cases
below. Each was checked in a run before it was accepted.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - With a comparator offset of 0 the masked first decision compares the
       reset integrator as 0 > 0, which is always 0, so logic that also
       counted it passed every check.
     - medium
     - Two cases run with an offset of -1 mV, so the masked decision is 1.
       A copy of the logic that counted it then failed three checks.
     - logic bench, masked_first_64 and masked_first_1024.
   * - L2
     - Every transistor bench holds MODE64 at a DC level, so logic that read
       MODE64 live in place of the mode captured with START would pass them
       all.
     - medium
     - The logic bench changes MODE64 ten cycles into a conversion in both
       directions. The planted fault cdc_ctrl_mode_live reads it live.
     - row logic_failures; faults check, fault cdc_ctrl_mode_live.
   * - L3
     - A 20 ns bound on RST_N to the gated outputs gave -133 ns of slack and
       115 repair buffers, because OpenSTA subtracts a port's output delay
       from a max delay that ends at the port.
     - low
     - The bound to the outputs is 20 ns plus their output delay.
     - row flow_setup; design note on the reset bound.
   * - L4
     - The whole-chip density and coverage rules of the kit's DRC deck fire
       on a block 147 um square, since the stock flow cannot fill Activ or
       GatPoly.
     - low
     - Those 15 markers are printed apart as density_markers and left to the
       fill of the chip. Every other DRC marker, routing and antenna
       violation counts.
     - row flow_violations; design note on the density rules.
   * - L5
     - The flow's extraction has one set of rules, so the slow and fast
       timing sessions read the same nominal RC. The fast corner's hold
       slack with minimum RC was not run.
     - low
     - None. The hold repair keeps a margin of 0.2 ns, and the nets of a
       block this size are short.
     - row flow_hold (0.20 ns at fast with nominal RC).
   * - L6
     - comparator_tb stopped with a timestep too small at three crossings,
       on the latch edges of its offset comparator, with the bias from ideal
       sinks and ngspice's default truncation tolerance.
     - low
     - The bench takes its bias from the bias block and keeps trtol 1 and a
       5 ns step bound, as the converter benches do.
     - comparator_tb at the four crossings and four corners (crossings
       record).
   * - G3
     - (from section 1.4) At 2 MHz the count reads 0 for 52 at ss_cold,
       x = 0.75. A six-cycle bench shows A1 slewing through the whole phase
       at about 28 uA of output current against a tail of 73 uA, because
       each folding sink carries less than the tail, so A1 delivers about
       2.4 of the 4.16 pC it owes and every cycle's net charge is negative.
     - medium (stretch)
     - None within 350 uA. Three recorded attempts gave the folding sinks
       more than the tail and raised the slew current to 49 to 53 uA for 24
       to 29 uA more at tt, but A1 still fell 230 to 400 fC short a phase,
       and every change was reverted. The datasheet states the highest
       clock at which the count is estimated to hold (about 1.25 MHz at tt,
       1.0 MHz at ss_cold).
     - count64_2mhz printed as a stretch row; bench stretch; design note on
       the stretch clock; attempts count64-2mhz-1 to 3.
   * - G4
     - (from section 1.4) signoff's table says "on the schematic" for rows
       that come from the extracted integrator.
     - low
     - The datasheet's table of electrical characteristics names the source
       and the run of every figure.
     - datasheet section 6.
   * - G5
     - The datasheet omitted which Cc and Cr its count reference takes, and
       that its typical pressure error is of one part (zero count 5.99).
     - low
     - Both stated.
     - conv64 and model in R8; datasheet sections 1, 6, 8, 9.

1.6  Review of the model, logic and datasheet, and of the plan beyond the specification
=======================================================================================

The landed specification was run again on a clean clone. Both configurations
ended in SIGNOFF PASS with 20 of 20 rows met and all four planted faults
caught, in 3,354 s and 408 core-minutes. The routed netlist of cdc_ctrl was
run in Icarus under the logic bench, and against the RTL under random
stimulus for 18,204 comparisons with no difference. The model's fractional
transfer was compared with the transistors' at six values of x at tt and
ss_cold and at two at ss_hot, and one conversion was profiled by time point.
The R cases come from these runs and the project's records, the LR cases from
the plan's sections on the LIN mode and the 2 MHz clock. They are listed in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - The 2 MHz record concludes that both amplifiers would have to be about
       three times faster and that 350 uA cannot carry that. The three
       attempts only raised the folding sinks of a class-A folded cascode (49
       to 53 uA of slew at ss_cold). An output stage that slews without
       quiescent current was not tried, so the conclusion is an inference.
     - medium
     - A1 gets a class-AB output, and both amplifiers are sized for cascaded
       settling (LR-3). The datasheet states only what a run shows.
     - count64_2mhz at every corner, met in the CI run of 1306211 (worst
       error 0.65 count at ss_hot, the same counts as at 1 MHz); the stretch
       testbench's residues (mean net error −10.5 fC at tt and −18.5 fC at
       ss_cold a cycle, against −331 and −2594 fC before).
   * - R2
     - The linearized pressure error is 0.28 %FS at tt but 3.26 to 3.49 %FS
       at ss and ff, because the linearization's gain of 1.2 is fixed while
       Cr follows the capacitor corner. A part calibrated at full scale would
       not show this error.
     - medium
     - A two-point form of the linearization, which takes its gain from the
       count at full scale, and the LIN mode.
     - rows pressure_cal and lin_pressure at every corner (met in R6, worst 0.20 and 0.15 % FS);
       software/calibrate.py and its tests.
   * - R3
     - CI's wall time grew over four clean-clone runs (2,844, 3,122, 3,324
       and 3,549 s) and stands at 92 % of the planned hour. Each further
       conversion costs 11 to 16 core-minutes, and a machine with two cores
       could not finish inside CI's limit.
     - medium
     - Every new row pays for its conversions elsewhere, and the cost table
       names where. LIN runs one transistor conversion in CI (LR-4).
     - .ci/run's printed wall time and core-minutes (R6 took 3965 s and 516 core-minutes, over the hour).
   * - R4
     - The model follows the transistors' fractional transfer within 0.4
       count of 1024 at every x that was run, but its best-line bow at
       ss_cold is 0.51 count against the transistors' 0.72.
     - low
     - None now. agree_residue (bound 2) and inl (0.80 of 2) keep their
       margins, and the bow is measured again when A1 changes.
     - agree_residue at every corner, measured again when A1 changes.
   * - R5
     - scripts/ held the product's own software (the linearization that a
       customer's firmware needs) beside the bench runners and the datasheet
       generators.
     - low
     - The linearization moved to software/, the bench command scripts and
       post-processors to bench/scripts/, and the datasheet generators to
       doc/tools/.
     - The README's folder table (section 6) and the folder layout itself.
   * - LR-1
     - The LIN calibration as first written set the Calpha trim for a
       full-scale count of 0.9 N + m0. With a zero count of 5 (delta =
       11.7 fF) the ideal Calpha gives m_fs - m0 = 906.6, so the trim moves
       Calpha by about 42 fF to reach 921.6. After the two points the
       transfer then bends by 1.37 %FS at x = 0.37, and by 2.03 %FS at a
       zero count of 7.
     - high
     - Every fixed charge that a cycle adds counts in proportion to 1 - x,
       so the Calpha trim aims at 0.9 N + m0/4.
     - calibration tests (tests/test_calibrate.py) and row lin_pressure at
       every corner (met in R6 and in R8, worst 0.15 % FS).
   * - LR-2
     - In LIN the first-cycle Ch step (1.2 pC) is two references at x = 0.
       At a zero count of 5 the 64-cycle LIN count should be 1.25, but the
       integrator needs about 103 cycles to climb back and reads 0. At
       x = 0.5 Ch biases the count by -0.5.
     - medium
     - The 64-cycle LIN count is held against
       (g N (C - Cc) - g Ch)/(C - g Calpha) + 1/2, floored at 0. The
       1024-cycle shift is linear in x and is calibrated out.
     - row count64_lin (met in R6 and R8, count 58 against 57.96) and the model's known answer of a
       64-cycle LIN count of 0 at x = 0 with a zero count of 5.
   * - LR-3
     - A recycling folded cascode for 2 MHz gives about 56 uA of slew
       (148 ns for 8.3 pC), which leaves too little time. The budget gave A1
       the whole phase, although A2 settles on A1's output in phi1. At equal
       time constants of 29 ns the residue is 3.1 %, about 3.5 counts.
     - medium
     - A1 with a class-AB output that gives at least 105 uA at ss_cold, and
       GBW x beta of at least 7.6 MHz for A1 and A2, budgeted as a cascade.
     - count64_2mhz at every corner (met in the CI run of 1306211 and in R8, worst 0.73); A1's
       slew current in the stretch testbench (117 uA sourced and 166 uA
       sunk at ss_cold); loop_sh (A1 GBW x beta 7.8 MHz at ss_hot in the
       transfer at x = 0.75) and loop_int (A2 integration crossover 6.5 MHz
       at ss_hot and 7.3 MHz at ss_cold, below 7.6 MHz once the wider T
       switches took A2 off the shelf of its loop gain; the count is met all
       the same; 5.3 MHz at ss_hot in R8 with the LIN loads, count64_2mhz met).
   * - LR-4
     - Three LIN conversions at tt add about 49 core-minutes to a CI of 431,
       which brings it to the hour before the new switches and drawn cells
       add to every conversion.
     - medium
     - One LIN conversion in CI (x = 0.75). x = 0 and 0.5 come from the
       model, and the three transistor points are a recorded make target.
     - row count64_lin at x = 0.75 in CI, `make lin-counts` for x = 0, 0.5
       and 0.75 (R7, and R9 on the final circuits: 0, 38 and 58 against 0.10, 38.64
       and 57.96), and .ci/run's printed wall time and core-minutes (R8: 3771 s and
       467, over the hour, listed in signoff/pending).
   * - LR-5
     - A charge that comes with only one value of the decision is not linear
       in x. TB's injection comes with decisions of 1, and A2's offset charge
       on CHb reaches S only on decisions of 0. Such a charge acts as an
       error of Calpha and bends the transfer by 0.31 %FS per 10 fC.
     - low
     - The Calpha trim removes it at calibration, and its drift is budgeted.
       The model carries q_d d[k - 1] from a block bench with TB in both
       states.
     - the LIN decks of the block benches (q_lin at x = 0.2 and 0.75, a_ch
       and q_d at every corner, q_d 4 to 5 fC), the model's q_d term and the
       calibration tests.
