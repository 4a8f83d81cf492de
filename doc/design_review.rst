Design review
=============

This table holds the faults that two reviews found by reading the plan before
any of the amplifier was built. Each row names the failing case, how the plan
answers it and the test or run that covers it.

So far the device constants of step 1 and the device cells of step 2 exist
(hv NMOS, hv PMOS and cap_cmim, each a bare inner cell inside an outer cell
with its tie). The cells have their own primitive sign-off and a layer-by-layer
comparison with the PDK's SG13_dev PCells, which cover no finding below. The
constants and their checks cover finding 11. For every other finding the
column "Covered by" names the test, row or check that will cover it and the
release step that will add it. The steps are:

1. device constants fitted from Monte Carlo
2. the primitives (device cells, pairs, mirrors, cap array, rhigh ladder, TG
   chopper switch, guard rings, clock cell)
3. the amplifier and its gm/ID sizing
4. the amplifier benches
5. the layout with DRC, LVS, extraction, symbol, LEF, Verilog-A model and
   datasheet

First review
------------

The failing cases and fixes are worked out in full in the design review. The
fixes are now part of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After a supply ramp with empty capacitors, the pseudo-resistor alone charges X, which is still 0.35 V off its bias at 2 ms (tt), so one input device is cut off and the output has not settled.
     - blocker
     - While rst is high, TG switches tie X and the PMOS gate nodes to their replicas for at least 10 clock periods. Case 1 of the second review shows that this reset is not yet enough.
     - Not yet. `ccia:spec:startup` with its bench at the three corners, and the corner study at fast and hot (`ibaprim:study:corners`), both in step 4.
   * - 2
     - With one gate node driving both input halves, the stack must fit inside Vgs_n + \|Vgs_p\| (about 0.8 V at ff and 125 °C), which leaves X only ±50 mV there and ±29 mV at ss_hot.
     - major
     - The PMOS input gates are coupled from X through Cc and biased apart, and stage 2 is an NMOS source-coupled pair, so the stage-1 output sits near mid-supply. The X window must be at least ±100 mV at every corner and crossing.
     - Not yet. The window table printed by the sizing script, with a test at fast and hot (step 3), and `ibaprim:study:corners` (step 4).
   * - 3
     - The planted minimum-width clock inverter moves a phase edge by about 26 ns, which shifts the offset by about 4 µV, while failing the ±100 µV offset row would need an overlap near 0.7 µs.
     - blocker
     - The fault entry on `ccia:spec:offset` is kept as a listed miss with this calculation, and `primitives:spec:clock_gap` is the row that the patch must fail. Neither the clock lines nor the stage-1 offset are made worse to force a catch.
     - Not yet. The fault entry on `primitives:spec:clock_gap` comes with the clock cell in step 2, the one on `ccia:spec:offset` with the benches in step 4.
   * - 4
     - With one 38 fF Cfb unit, every fF between X and the feedback plate costs 2.6 % of gain, and 10 µm of route over X gives 0.7 fF and a gain of 98.2.
     - major
     - Cfb is two units and Cin 200. The feedback plate is routed under a grounded shield and its coupling to X is held below 0.15 fF.
     - Not yet. The feedback coupling check on the extracted netlist (step 5), and `ccia:spec:gain` and `ccia:spec:gain_mismatch` after extraction (step 4).
   * - 5
     - A loop gain of 90 dB with β = 1/109 gives 0.345 % of gain error by itself, and with Cfb mismatch the 1 % budget is spent.
     - major
     - The loop gain must be at least 110 dB at every corner, and the gain error is budgeted term by term (the plan, section Budgets).
     - Not yet. The loop gain printed by the sizing script, with a test (step 3), and `ccia:spec:gain` and `ccia:spec:gain_mismatch` (step 4).
   * - 6
     - A 0.6 µm CHin switch at ss_hot has 10.3 kΩ at 1.5 V and 18.4 kΩ at 2.0 V, so with 4.2 pF at 50 kHz the input is counted 0.87 % and 1.55 % short.
     - major
     - We chop at 25 kHz and size CHin for an on-resistance below about 2.5 kΩ at ss_hot over the whole input common-mode range.
     - Not yet. `ccia:spec:gain` run at both common-mode ends (step 4).
   * - 7
     - The output-side phase lines carry three times the load of the input-side lines, and a skew s between them costs about 2s/T of gain (0.08 % for 4 ns at 50 kHz).
     - minor
     - Both line sets are driven by matched final inverters with equal loads, and the skew must stay below 2 ns.
     - Not yet. The clock bench prints the skew beside `primitives:spec:clock_gap` (step 2). No row limits the skew.
   * - 8
     - About 350 ngspice runs, nearly all chopped transients, take about 66 minutes on two cores before DRC, LVS or extraction.
     - major
     - The offset is divided by the nominal gain, PSRR comes from a supply step, the ripple shares the offset runs and the clock is 25 kHz. The cost per period is measured on the first extracted netlist, and a run over 45 minutes is reported before any bench is cut.
     - Not yet. The CI run time, recorded on the issue that lands the benches (step 4).
   * - 9
     - The ripple row ran only at the nominal corners, where no mismatch is drawn, so it would read near zero although the stage-1 offset gives tens of mV at 1σ.
     - minor
     - The ripple row reads the offset runs, which include mismatch. It is expected to stay unmet without a ripple-reduction loop, and the datasheet says so.
     - Not yet. `ccia:spec:ripple` (step 4) and the datasheet (step 5).
   * - 10
     - Half-size TG dummies can be illegal although the main width is legal (0.59 µm gives uncontacted 0.295 µm dummies, 0.50 µm gives 0.25 µm, 0.605 µm is off grid).
     - minor
     - The constructor refuses a main width below 0.60 µm or one that is not a multiple of 10 nm.
     - Not yet. Unit tests at 0.59, 0.60 and 0.605 µm with the TG chopper switch (step 2).
   * - 11
     - A deck on the plain models gives zero spread in both AVT fits, which then agree, a per-device fit is 1/√2 too small in both, and without scipy the check cannot run.
     - minor
     - A zero spread, or one that does not fall with area, is an error. The fit is compared once with √2 times the PDK's per-device constant, and a missing scipy fails the check.
     - Covered (step 1). The fit refuses a zero spread and one that does not fall with area (unit tests in src/fit.rs), and the planted fault tests/faults/plain_mos_models.patch, whose decks load mos_tt, must make `make fit` refuse the deck. `make constants-check` compares AVT with √2 times the per-device constant read from the PDK's hv MOS mismatch file at test time, within 20 %, and the planted fault tests/faults/per_device_sigma.patch, which fits the per-device spread, must fail it. tests/test_constants_check.py hides scipy behind a failing import and expects the check to exit non-zero.

Second review
-------------

None of the amplifier is built, so every case is open until the part that it
concerns is built to the rule given here. The second review rated none of its
cases, so the severities below are our own.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 22 12

   * - No.
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
     - Status
   * - 1
     - The 0.9 mV stage-1 offset rails the open loop at .op, and rst leaves the output and Cm charged, so at release about 20 mV is trapped on X and acts as offset for seconds.
     - blocker
     - While rst is high, the differential output and each Cm must be held at zero and both plates of each Cin at one voltage, and X must be released first.
     - `ccia:spec:startup`, run with mismatch and a 5 mV input at release (step 4).
     - not built yet, listed
   * - 2
     - The chopped offset averages to (2D-1)·Vos, and a 45 % duty on clk gives 270 µV at 3σ against 100 µV.
     - major
     - The clock cell must take clk at 50 kHz and halve it with a flip-flop, so the phases have 50 % duty whatever the duty of clk.
     - `ccia:spec:offset`, run with a 45 % clk (step 4).
     - not built yet, listed
   * - 3
     - The corner study runs only the shortest bench, which a collapsed amplifier passes at fast and hot or slow and cold at 3.0 V.
     - major
     - At every crossing, every bench whose row must hold there must be run outside CI, including gain at both common-mode ends and the offset samples.
     - `ibaprim:study:corners` (step 4).
     - not built yet, listed
   * - 4
     - A slow common-mode change is still allowed without reset, and 0.4 V over 50 ms moves X by over 300 mV against its ±100 mV window.
     - major
     - The largest common-mode change allowed without rst, at any rate, must be derived from the X window at the worst crossing and stated with the ports.
     - `ibaprim:miss:cm_step_without_reset`, a bench that steps the common mode by that amount and checks the gain (step 4).
     - not built yet, listed
   * - 5
     - No bench reaches the settled bias of X, where junction leakage (1 pA on 10 pF moves a node by 100 mV per second) competes with the pseudo-resistors.
     - major
     - At each corner and crossing, an .op of the extracted block with rst low, mismatch on and gmin at most 1e-16 must leave every pseudo-resistor node inside its window.
     - `ibaprim:miss:settled_x_bias_leakage` (step 5, on the extracted block).
     - not built yet, listed
   * - 6
     - The psrr row runs on a matched block, which passes by symmetry alone.
     - minor
     - The psrr bench must run on 40 mismatch samples with every sample at least 90 dB, and the 50 Hz comparison must use one of these samples.
     - `ibaprim:miss:psrr_over_mismatch` (step 4).
     - not built yet, listed
