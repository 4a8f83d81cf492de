Design review
=============

These tables hold the faults that the reviews found in the plan before any of
the amplifier was built. The first review gave findings 1 to 11, a second
reading of the plan against the specification gave 12 to 17, and a review of the
plan's answers to those gave 18 to 22. A reading with the work orders of the
sizing step gave 23 to 28, and a simulation run made for the verification
budget gave 29. A review of the change made for finding 29 gave 30 to 34, a
second run made for the budget found what starts the stops and gave 35 and 36,
and a review of the change made for those two gave 37 to 41. In all, six
reviews and two runs gave 41 findings. Each row names the failing case, how the
plan answers it and the test or run that covers it.

So far the device constants of step 1 and, of step 2, the device cells
(hv NMOS, hv PMOS, cap_cmim and rhigh, each a bare inner cell inside an outer
cell with its tie), the guard rings, the interdigitated pair, the
common-centroid pair, the cascoded mirror, the cap_cmim unit array, the rhigh
segment ladder and the transmission-gate chopper switch exist. The cells have their own primitive sign-off, the
device cells a layer-by-layer comparison with the PDK's SG13_dev PCells, and
every ring, pair and ladder our ring and dummy check on the GDS, which judges
each ring side, the side shared by two holes included, the dummy beside each end
device of a matched row and the dummy segment beside each end segment of an
rhigh ladder. Every
common-centroid pair, mirror and capacitor array has our centroid check, and
every cell our measurement of the LU.b distance and of the space beside wide
metal. The
constants and their checks cover finding 11, the chopper switch's
constructor finding 10, and the on-resistance bench of the TG chopper switch
covers finding 6 at the switch itself, on all four of its switches. For every other finding the
column "Covered by" names the test, row or check that will cover it and the
release step that will add it. The steps are:

1. device constants fitted from Monte Carlo
2. the primitives (device cells, pairs, mirrors, cap array, rhigh ladder, TG
   chopper switch, guard rings, clock cell). The clock cell is step 2e, in two
   parts. Part 1 is the clock study (`make clock-study`). It looks for a clock
   cell that runs, runs it with clk edges of 1, 2, 3 and 5 ns on mismatch seeds
   1 to 40 at all three corners, and chooses the configuration's integration
   from that matrix. Part 2 is the clock cell and its gap bench.
3. the amplifier and its gm/ID sizing, with the sizing script in step 3b and,
   in step 3c, the convergence run of the first netlist of the OTA with its
   clock cell and bias, which measures the cost of a run at every corner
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
     - While rst is high, TG switches tie X and the PMOS gate nodes to their replicas for at least 10 clock periods. Findings 12 and 20 add what the reset must also clear and the order of its release.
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
     - Not yet. The feedback coupling check on the extracted netlist (step 5), listed as `ibaprim:miss:feedback_coupling`, and `ccia:spec:gain` and `ccia:spec:gain_mismatch` after extraction (step 4). The capacitor array of step 2 takes every bottom-plate net to a Metal3 bus under a grounded Metal5 shield, so that the feedback plates can be routed on under it. No check measures that coupling yet.
   * - 5
     - A loop gain of 90 dB with β = 1/109 gives 0.345 % of gain error by itself, and with Cfb mismatch the 1 % budget is spent.
     - major
     - The loop gain must be at least 110 dB at every corner, and the gain error is budgeted term by term (the plan, section Budgets).
     - Not yet. The loop gain printed by the sizing script, with a test (step 3), and `ccia:spec:gain` and `ccia:spec:gain_mismatch` (step 4).
   * - 6
     - A 0.6 µm CHin switch at ss_hot has 10.3 kΩ at 1.5 V and 18.4 kΩ at 2.0 V, so with 4.2 pF at 50 kHz the input is counted 0.87 % and 1.55 % short.
     - major
     - We chop at 25 kHz and size CHin for an on-resistance below about 2.5 kΩ at ss_hot over the whole input common-mode range.
     - In part. `primitives:spec:chopper_ron` holds the on-resistance of each of the input chopper's four switches (INP-OUTP and INN-OUTN with PH1 asserted, INP-OUTN and INN-OUTP with PH2 asserted) to at most 2.5 kΩ at every corner, at VDD/2 − 0.5 V and VDD/2 + 0.5 V of input common mode (step 2). `ccia:spec:gain` run at both common-mode ends follows (step 4).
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
     - Not yet. `ccia:spec:ripple` (step 4), a stretch row that gates nothing in sign-off and is therefore listed as `ibaprim:miss:stretch_ripple`, and the datasheet (step 5).
   * - 10
     - Half-size TG dummies can be illegal although the main width is legal (0.59 µm gives uncontacted 0.295 µm dummies, 0.50 µm gives 0.25 µm, 0.605 µm is off grid).
     - minor
     - The constructor refuses a main width below 0.60 µm or one that is not a multiple of 10 nm.
     - Covered (step 2). The unit test `refuses_main_width_whose_dummy_is_illegal` in src/prim/chopper.rs refuses a main finger width of 0.59 µm and of 0.605 µm for the NMOS and for the PMOS, and accepts 0.60 µm, whose dummies have 0.30 µm fingers. The smallest chopper cell, at 0.60 µm, passes the PDK's DRC and LVS in sign-off.
   * - 11
     - A deck on the plain models gives zero spread in both AVT fits, which then agree, a per-device fit is 1/√2 too small in both, and without scipy the check cannot run.
     - minor
     - A zero spread, or one that does not fall with area, is an error. The fit is compared once with √2 times the PDK's per-device constant, and a missing scipy fails the check.
     - Covered (step 1). The fit refuses a zero spread and one that does not fall with area (unit tests in src/fit.rs), and the planted fault tests/faults/plain_mos_models.patch, whose decks load mos_tt, must make `make fit` refuse the deck. `make constants-check` compares AVT with √2 times the per-device constant read from the PDK's hv MOS mismatch file at test time, within 20 %, and the planted fault tests/faults/per_device_sigma.patch, which fits the per-device spread, must fail it. tests/test_constants_check.py hides scipy behind a failing import and expects the check to exit non-zero.

Second review
-------------

None of the amplifier is built, so every case is open until the part that it
concerns is built to the fix given here.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 22 12

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Status
   * - 12
     - A sample with 0.9 mV of stage-1 offset rails the open-loop output while X is tied. At release, 2 V across Cfb leaves about 20 mV on X and a 5 mV input stored on Cin about 5 mV, each acting as stage-1 offset for seconds.
     - major
     - While rst is high, a TG switch shorts outp to outn and each Cm, and the input plates of the two Cin are tied together. The clock cell releases X, the gate nodes and the plate tie together at the first chopping edge after rst falls, and the output short one chopping period later.
     - `ccia:spec:startup`, run with a mismatch sample and a 5 mV input, printing the ripple beside the same sample at zero input (step 4). The release sequence comes with the clock cell (step 2).
     - not built yet, listed
   * - 13
     - Chopper phases made directly from a 45 % clk average the stage-1 offset to 0.1·Vos1, about 270 µV at 3σ against 100 µV.
     - major
     - clk runs at 50 kHz and a flip-flop in the clock cell halves it, so the phases have 50 % duty whatever the duty of clk (30 to 70 %).
     - The clock bench at 30 % and 70 % duty (step 2), and an own offset row of signoff/ccia.toml with a 45 % clk (step 4).
     - not built yet, listed under `ccia:spec:offset`
   * - 14
     - At ff, 125 °C and 3.0 V the stage-1 cascodes may leave saturation. The supply bench, the only one that the study ran, still passes there while gain and offset fail.
     - major
     - At every crossing every bench whose row must hold there is run, gain at both common-mode ends and the offset samples included.
     - `ibaprim:study:corners`, run once per block outside CI, results in the corner study (step 4).
     - not built yet, listed
   * - 15
     - Cin couples about 0.93 of an input common-mode move onto X, and the pseudo-resistors take seconds to restore it, so 0.4 V over 50 ms moves X by over 300 mV against a ±100 mV window.
     - major
     - After rst falls the input common mode must stay inside a band of total width ΔVcm,max, stated with the ports (sharpened by finding 18).
     - The cmstep bench, which steps the common mode across the band and measures the gain (step 4), listed as `ibaprim:miss:cm_step_without_reset`.
     - not built yet, listed
   * - 16
     - The transient benches last 2 ms, while after rst falls junction leakage of the reset switches and wells competes with the pseudo-resistors (a net 1 pA on 10 pF moves X by 100 mV per second), most at 125 °C.
     - major
     - An xbias bench runs `.op` on the extracted block with rst low, mismatch on and gmin at 1e-16, and checks every pseudo-resistor node against half of its window.
     - xbias at every corner and crossing (step 5, on the extracted block), listed as `ibaprim:miss:settled_x_bias_leakage`.
     - not built yet, listed
   * - 17
     - The psrr row runs without mismatch, where a supply step moves both outputs equally and the row reads far above 90 dB. A real part with 100 µV/V has 80 dB.
     - minor
     - An own row runs the psrr bench on 40 mismatch samples at 90 dB each, and the 50 Hz comparison uses one of those samples.
     - That row of signoff/ccia.toml (step 4), listed as `ibaprim:miss:psrr_over_mismatch`.
     - not built yet, listed

Review of the changes
---------------------

The fixes of findings 12 to 17 were reviewed once more, by hand and with short
ngspice runs on the kit models. None of these parts is built yet, so the last
column names the step that will add the test.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 22 12

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Status
   * - 18
     - The common mode drifts up 0.25 V over a minute, the pseudo-resistors re-centre X, and a rule that counts only the move from the value at reset then allows a move to 0.25 V below it. X moves about 0.47 V, twice a ±0.23 V window.
     - major
     - ΔVcm,max is the total width of the band that the common mode may occupy after rst falls. The sizing script derives it from the X window at the worst crossing minus the settled error that xbias allows, aiming for at least 0.4 V, and the datasheet states the figure reached.
     - cmstep, starting at one edge of the band with X at its bias and stepping across the whole band both ways (step 4). The derivation of ΔVcm,max comes with the sizing script (step 3).
     - not built yet, listed as `ibaprim:miss:cm_step_without_reset`
   * - 19
     - `.op` has no clock edge, so a hold latch of hv inverters can settle at its metastable point (1.40 V and 1.18 V in one run) and hold a reset TG half on. With 10 pA of leakage X was then 0.4 mV off its replica, against 69 mV with the latch released.
     - major
     - xbias sets every release latch to its released state with `.nodeset` and fails unless every reset, tie and short switch gate is within 50 mV of its off rail.
     - xbias, and a test with the latches set the other way that must fail (step 5, on the extracted block).
     - not built yet, listed as `ibaprim:miss:settled_x_bias_leakage`
   * - 20
     - If rst releases the Cin plate tie directly and X only at the next chopping edge, CHin charges Cin to a 5 mV input in about 19 ns while X is still held, and about 4.7 mV stays on X as a DC error (about 0.33 V of ripple for seconds).
     - major
     - The plate tie is released together with X, at the first chopping edge after rst falls.
     - The startup bench, which prints the ripple of the 5 mV run beside the same sample at zero input (step 4). The release sequence comes with the clock cell (step 2).
     - not built yet, listed under `ccia:spec:startup`
   * - 21
     - "Within 1 % of its final value" on the raw output is a ±5 mV band at 500 mV, while a sample with 0.145 mV of stage-1 offset already ripples by more, so about 87 % of samples never settle by that test.
     - major
     - startup reads the per-period average of the differential output against the mean of its last periods.
     - The startup bench (step 4).
     - not built yet, listed under `ccia:spec:startup`
   * - 22
     - The PMOS input gates reach their replica only through the pseudo-resistors while the PMOS tail sits on vdd. A fast drop from 3.6 to 3.0 V takes about 0.55 V from the tail's Vsd, leaving about 0.2 V of margin beside a 0.25 V common-mode move.
     - minor
     - After rst falls vdd must stay inside a band of total width ΔVdd,max, and the X window is budgeted for both bands together at the worst crossing.
     - cmstep, with a vdd step across ΔVdd,max in the worse direction together with the common-mode step (step 4). The window budget for both bands comes with the sizing script (step 3).
     - not built yet, listed as `ibaprim:miss:cm_step_without_reset`

Review of the sizing step
-------------------------

The plan was read once more with the work orders of the sizing step, using hand
calculations and short runs on the kit models. None of these parts is built
yet, so the last column names the step that will add the test.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 22 12

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Status
   * - 23
     - Tables that stop at \|VDS\| = 1.65 V refuse the NMOS cascode of the bias branch (1.69 to 1.88 V), an uncascoded mirror output (3.0 V) and a weak-inversion cascode bottom (0.10 to 0.15 V), so no corner can be sized.
     - major
     - The tables sweep \|VDS\| from 0.05 V to 3.6 V and flag points above 3.3 V, the model card's stated maximum.
     - The gm/ID tables and the refusal tests of their reader (step 3).
     - not built yet, listed under `ibaprim:sizing`
   * - 24
     - At 125 °C the hv PMOS has n of 1.61 to 1.71 at 100 pA per square, and 2.08 at L = 8 µm when the current is read at the drain, where 28 pA of junction leakage sits beside 125 pA of channel current. A bound of 1.1 to 1.6 fails on correct kit data.
     - minor
     - The current is read at the source, a table starts where the leakage is below 1 % of the current, and n must lie between 1.1 and 1.8.
     - The physics test of the tables (step 3).
     - not built yet, listed under `ibaprim:sizing`
   * - 25
     - At 27 °C the OTA has 30.8 nV/√Hz thermal beside 15.8 nV/√Hz of 1/f at 25 kHz, so a K twice too high moves the total by only 10 %, and the shrunk-pair fault would be sized off it. K also rises about 1.37 times from 27 to 125 °C, while the constants give one temperature.
     - major
     - The 1/f fit is made at -40, 27 and 125 °C, and the noise model is compared with `.noise` in two parts (thermal at 1 MHz or above, 1/f near 100 Hz) within 10 % each, at 125 °C, at the nominal pair and at the fault's size.
     - The fit over temperature (step 3) and the comparison of the sizing script (step 3).
     - not built yet, listed under `ibaprim:sizing`
   * - 26
     - A DC difference between the X nodes or between the PMOS gate nodes is chopped like the stage-1 offset and gives about 69 mV of ripple per mV at tt. xbias allows half a ±100 mV window, which would ripple by volts.
     - major
     - xbias also runs on 40 mismatch samples and holds both differences within the 3σ stage-1 offset, and the sizing adds that term to its ripple and swing lines.
     - xbias over mismatch (step 5) and the ripple line of the sizing script (step 3).
     - not built yet, listed as `ibaprim:miss:settled_x_bias_leakage` and under `ibaprim:sizing`
   * - 27
     - X moves by e + 0.93·B, with e up to half the window W, so a band B of 0.4 V needs W = 0.74 V each way, while ff at 125 °C and 3.0 V allows about 0.5 V, which gives B of about 0.27 V.
     - major
     - xbias allows a fifth of the common-mode window, which gives B of about 0.4 V at W = 0.47 V. The sizing budgets that share and prints the band reached.
     - The band line of the sizing script (step 3), xbias and cmstep.
     - not built yet, listed under `ibaprim:sizing` and as `ibaprim:miss:cm_step_without_reset`
   * - 28
     - A proxy of the block ran at 0.23 to 0.38 s per period only with an ideal pulse clock and default tolerances, at 21 to 26 s without an explicit tmax, and with a divider of hv devices as the clock it stopped with "timestep too small" a few ns after a clk edge. At 10 to 25 s per period the benches take 30 to 80 times the CI budget.
     - major
     - Every bench gives tmax. The clock bench runs the cell with its real load and a bias branch like the amplifier's for at least 20 periods at every corner, records the cost per period and fails if the run cannot finish. The budget is recomputed from the first extracted netlist, as finding 8 asks.
     - The clock bench (step 2) and the cost per period recorded with the benches (step 4).
     - not built yet, listed under `primitives:spec:clock_gap`

Convergence at clock edges
--------------------------

A run made for the verification budget, not a reading of the plan, gave one
more fault. It decides whether the clock cell and every transient bench can run
at all. The review gives it no severity.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 22 12

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Status
   * - 29
     - With the kit's PSP 103.6 models, ngspice stops with "timestep too small" a few ns after a clk edge: a C2MOS divider of hv devices at ff_cold, a static master-slave divider with 10 ns clk edges at tt and ff_cold, and the proxy block at its 100 nA reference at tt and ff_cold. A copy of the model card without impact ionization runs every case, so that term is the cause. The copy is only used to locate the fault.
     - not graded
     - The clock cell uses static latches and no dynamic node, and its bench drives clk with 1 ns edges. The first netlist of the OTA with its clock cell and bias runs 20 periods at all three corners before any bench is written on it. A stop is traced by bisection and mended in the circuit, never with a model switch, an element that the layout does not hold or fewer corners. If no acceptable circuit runs, its rows stay open with the failing deck as a fixture.
     - The clock bench (step 2e) and the convergence run of the first amplifier netlist (step 3c).
     - not built yet, listed under `primitives:spec:clock_gap` and the `ccia:spec` rows

Review of the convergence change
--------------------------------

The change made for finding 29 (static latches, 1 ns clk edges, a convergence
run before the benches, shorter benches) was given to one reviewer who had no
part in it, who made 43 short ngspice runs on the decks of finding 29. All five
findings were taken into the plan. The crossings of the corner study, a supply
ramp, rst edges of 10 ns and 1 µs, a 30 % clk duty and an `.op` without
nodesets all ran and are not faults. None of these parts is built yet, so the
last column names the step that will add the test, and the status names the
row of signoff/pending that keeps the finding open.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 22 12

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Status
   * - 30
     - The static divider that ran at all three corners has its phases only 0.21 ns apart at ff_cold (50 % crossings), against the locked 5 ns. With 1 pF on each non-overlap delay node the gap is 6.3 ns at ff_cold, 10.1 ns at tt and 15.0 ns at ss_hot, but the ff_cold run stops at 215 µs, and with 0.2 pF it stops at tt and ff_cold. The unloaded cell also stops at ff_cold with clk edges of 2, 3 and 5 ns.
     - blocker
     - Nothing is claimed until step 2e has a sized cell with at least 5 ns of gap at every corner that runs over clk edges of 1 to 5 ns, the range that the port table now asks for. If no cell that a designer would accept runs, clock_gap and every row that needs the cell at that corner stay open, with the failing deck committed as a fixture.
     - The clock study (`make clock-study`, step 2e part 1), and the clock cell with its gap bench over clk edges of 1 to 5 ns at every corner (step 2e part 2).
     - not built yet, listed under `primitives:spec:clock_gap` and `ibaprim:primitive:clock_cell`
   * - 31
     - The same cell with mos_ff_mismatch stops with "timestep too small" at ckb for seeds 1, 3, 4, 5 and 6 of six, and with mos_tt_mismatch for seed 1 of three. Gear and tmax 100 ns do not rescue seed 1 at ff_cold. The offset row needs 40 samples at each corner, so nearly every offset run would stop, and a convergence run on nominal models cannot see this.
     - blocker
     - The clock bench and the convergence run of step 3c run the fixed seeds of the mismatch rows at every corner, and the fault copies. A seed that stops is a failing run.
     - The clock study on seeds 1 to 40 at every corner (step 2e part 1), the clock bench on the fixed seeds (step 2e part 2) and the convergence run of the first amplifier netlist (step 3c).
     - not built yet, listed under `primitives:spec:clock_gap`, `ccia:spec:offset` and `ccia:spec:gain_mismatch`
   * - 32
     - 10500 periods at 1.0 s are 175 core-minutes, 88 minutes on two cores, before about 20 minutes of build, DRC, LVS and extraction. Cut to 10 periods a run (the supply-ramp runs kept at 50), the total is 5190 periods, still 63 minutes with the build. With 4000 parasitic capacitors the proxy costs 1.3 s per period at ss_hot, and at tt the only setting that finishes costs 1.9 s. To fit, a period must cost about 0.5 s of one core with parasitics.
     - blocker
     - The plan no longer claims that shorter benches close the budget. The cost per period of the first netlist of the OTA with its clock and bias, with parasitics, is measured at every corner in step 3c, with 0.5 s as its target. An overrun is reported on the issue before any bench is cut (finding 8), and the locked sample counts are never cut.
     - The convergence run and its cost table (step 3c).
     - not built yet, listed under `ibaprim:sizing`
   * - 33
     - At ss_hot the closed-loop τ is 45.5 µs (3.5 kHz), 1.14 periods. A gain level must settle to 0.05 %, about 8.6 periods for the first level and 9.4 for a 200 mV step, so a gain run needs about 23 periods, and one with 3 periods of settling reads about 93. The offset of the proxy at ss_hot drifts by several mV between periods 4 and 9 and is within 5 µV input-referred only from period 10, so an offset run needs about 14 periods.
     - major
     - The sizing prints the closed-loop τ at the slowest corner and crossing. Each bench takes its length from that τ and from an error target for its row (0.05 % for gain, 5 µV for offset), prints the change between its last two averaging windows and fails when the change exceeds the target.
     - The τ line of the sizing script (step 3b) and the settling test of every transient bench (step 4).
     - not built yet, listed under `ibaprim:sizing` and the `ccia:spec` rows
   * - 34
     - With the inverter that drives both p1 drivers cut to 0.3/0.3 µm, the copy runs at tt and ss_hot and shows the intended overlap (1.8 and 3.0 ns), but stops at ff_cold at 225 µs. A clock bench that fails when a run cannot finish then counts the fault as caught with no gap measured.
     - major
     - The fault copies run in the convergence runs. The sign-off command counts a crash as no catch, so the patch and the cell are chosen so that the copy finishes at every corner and prints a gap below 5 ns. A corner where the copy cannot finish leaves the fault open in signoff/pending as not measured, never as caught.
     - The clock bench and its fault copy at every corner (step 2e part 2).
     - not built yet, listed under `primitives:spec:clock_gap` and `ibaprim:fault:clock_inverter_minimum`

The stop mechanism
------------------

A second run made for the verification budget, not a reading of the plan, found
what starts the stops of findings 29 to 31 and measured what a finished run
costs. Findings 35 to 41 change how the clock study and every later bench are
run. Every bench drives clk with an explicit PWL, the configuration uses an
integration that every mismatch seed runs with, every transient bench starts
from a supply ramp with rst held instead of a DC solution, and the cost of a run
is measured as points per period and seconds per point.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 22 12

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Status
   * - 35
     - ngspice's PULSE source rounds (t − td)/per down to find the period, and at some period starts (165, 205 and 245 µs for td = 5 µs and per = 20 µs) the quotient falls a hair short, so the breakpoint at the end of the rise is lost. The quiet proxy's next step of 0.5 to 1 µs then crosses the whole 1 ns edge and Newton fails, and in the hv PMOS the impact-ionization term drives the internal bulk nodes to 1e6 to 1e9 V, where the junction current is NaN, and every retry starts from that NaN. With a PWL clk the full proxy runs 20 periods at all three corners. With mismatch and trapezoidal integration 2 of 6 tt seeds still stop a few ns after a resolved edge, and ff_cold seeds 2 and 10 of 10 stop at 2.6 µs after gmin and source stepping fail at the operating point. Gear runs every tt and ss_hot seed of 1 to 10 and 8 of 10 at ff_cold. A divider of L = 0.45 µm devices stops on 10 of 20 ff_cold seeds whatever the source, the long-channel divider on none of 60.
     - blocker
     - Every bench drives clk with an explicit PWL that lists both corners of every edge, written from the period, duty, edge time, bench length and supply, and a PULSE clk source is never used. The clock cell keeps long channels. An ngspice option that every bench can use and that changes no model (method=gear is one) may be chosen for the whole configuration, with its cost. The remaining stops are found by bisection and mended in the circuit, its start-up state or the bench's initial conditions, and a stop that no acceptable circuit avoids stays open as a 'tool:' row with its deck.
     - The clock study (`make clock-study`, step 2e part 1) and the convergence run (step 3c). The clock bench (step 2e part 2) and the benches of step 4 take the same PWL clk.
     - not built yet, listed under `primitives:spec:clock_gap` and the `ccia:spec` rows
   * - 36
     - The nominal proxy with the PWL clk, alone on one core, costs 1.10 s per chopping period at tt, 1.24 s at ff_cold and 1.04 s at ss_hot with trapezoidal integration, and 2.86 s at tt with gear. Magic extracts every finger as its own device, and the proxy split the same way costs 1.77 s per period, 4.19 s with gear. The locked rows alone need about 220 transient runs, which at 10 periods and 1.8 s are 33 minutes on two cores, beside the 19 minutes that the primitive library's CI run takes on two cores.
     - blocker
     - The cost per period of the extracted netlist is measured at every corner in step 3c, with the integration that the seeds need, and the budget is rebuilt from it before any bench is written. The levers, each with its measured saving, are a clock cell with the fewest internal transitions per edge, bench lengths from the closed-loop τ with initial conditions near the settled state, a looser trtol, and an extracted netlist of our own with the parallel fingers of each device merged. The locked sample counts are never cut. If the measured budget does not fit 60 minutes on two cores, the overrun is reported on the issue with the figures.
     - The convergence run and its cost table (step 3c).
     - not built yet, listed under `ibaprim:sizing`

Review of the mechanism change
------------------------------

The change made for findings 35 and 36 (a PWL clk in every bench, gear allowed,
the budget rebuilt from measured costs) was given to one reviewer who had no
part in it, who read the plan and made short ngspice runs on the convergence
decks. All five findings were taken into the plan, and with those of the stop
mechanism they set how the clock study and every later bench are run. PWL levels
written as `{vdd}` follow the `.param vdd` that signoff appends, single-edge
PULSE sources (rst, steps) do not lose breakpoints, and the error of gear at
1 µs steps moves no figure by more than 1 %, so these are not faults.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 22 12

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Status
   * - 37
     - Finding 36 prices the locked rows at 10 periods a run and 1.8 s per period, 33 minutes on two cores. The plan's own lengths are 14 periods for an offset run, 23 for a gain run and at least 50 for start-up, so the locked rows need about 3550 periods and the whole run table about 6800. The mismatch rows need gear (finding 39), and gear with split fingers costs 4.19 s per period, 124 minutes on two cores for the locked rows and 238 for the table, against about 40 left after the primitive library.
     - blocker
     - The budget is stated as points per period times seconds per point times periods, with the plan's lengths and the integration that every seed runs with. With today's figures it does not close on two cores, and the plan and step 3c state that overrun openly. The levers, each to be measured on the real netlist, are merged fingers, trapezoidal integration once every seed runs with it, a longer tmax, a chopping frequency of 12.5 kHz, a warm start that the settling test accepts, the offset copy of the clock-inverter fault planted only at a release (`release = true`), the primitive library's own share and the clock cell's own seed runs. Locked sample counts and corners are never cut.
     - The sizing, which weighs the chopping frequency (step 3b), and the convergence run with its cost table (step 3c).
     - not built yet, listed under `ibaprim:sizing` and `ibaprim:fault:clock_inverter_minimum`
   * - 38
     - A PWL clk with 1 ns edges into a bare resistor, with tmax 1 µs, already takes 109 time points per chopping period. The proxy spends 6.9 ms a point with trapezoidal integration and split fingers and 10.8 ms with gear, so even a block whose clock and choppers added no points would cost 0.75 and 1.18 s per period. A silent clock cell can remove at most about half the points.
     - blocker
     - Points per period and seconds per point are measured and budgeted separately. Merged fingers give 4.3 ms a point, and signoff accepted a merged netlist of the plan mirror (11 devices for Magic's 72) as its `extracted`. tmax 5 µs cuts the floor from 109 to 85 points. The 0.5 s target stays as the goal, and step 3c reports what the combination reaches.
     - The convergence run (step 3c). The clock study (step 2e part 1) and the benches of step 4 give their cost in the same two figures.
     - not built yet, listed under `ibaprim:sizing`
   * - 39
     - The long-channel divider with a PWL clk of 5 ns edges, trapezoidal integration, tmax 1 µs and seeds 1 to 40 at each corner finished 117 of 120 runs. tt seed 23, ss_hot seed 4 and ff_cold seed 36 stopped at ckb 1 to 4 ns after a resolved falling edge. All three run with gear, and a deck that differs only in its nodeset levels, capacitor corner and falling-edge time ran them, so the stops depend on small details, and a few stops per hundred runs void some row in every CI run of about 300.
     - major
     - The clock study runs 1, 2, 3 and 5 ns edges on seeds 1 to 40 at all three corners and chooses the configuration's integration from that matrix, and its cost goes into the budget of finding 37. The port's edge range stays 1 to 5 ns.
     - The clock study (`make clock-study`, step 2e part 1).
     - not built yet, listed under `primitives:spec:clock_gap`
   * - 40
     - signoff draws the same seeds for every row and a deck cannot choose its own, and one voided run fails the whole row. A row with no figure cannot stand at a release as out of reach. The proxy's ff_cold seed 2 fails its operating point under both integrations, and gear still stops 2 of 10 ff_cold seeds, so the 40 ff_cold offset runs would rarely all finish, and the plan's fallback (the same bench at the seeds that do run) cannot be built.
     - blocker
     - Every transient bench starts from a state that needs no DC solution, with the supply ramping from zero and rst held as in the start-up bench, and the ramp's periods are counted in the budget. Step 3c accepts the netlist only when every seed of every mismatch row at each corner runs, and the fault copies too. The per-seed stand-in is dropped, and a stop that no acceptable circuit avoids leaves its row open as a 'tool:' row with the deck, which blocks a release.
     - The convergence run (step 3c), and the supply-ramp start of the clock bench (step 2e part 2) and of every transient bench of step 4.
     - not built yet, listed under the `ccia:spec` rows
   * - 41
     - When gmin and source stepping fail, ngspice 45 runs a short transient and takes its end state as the operating point, and signoff only notes that a node may be unsettled. A current of 1 µA into 1 nF with no DC path printed 10 mV from `.op` and no error. xbias solves a harder case than the proxy (rst low, picoampere nodes, gmin 1e-16), so on such a seed the X and gate nodes print wherever the fallback left them, and the row can pass.
     - major
     - After the `.op`, xbias runs a quiet transient of a few seconds with clk held and a long tmax, and fails when any pseudo-resistor node drifts. A test on a deck that needs the fallback must fail.
     - The xbias bench and that test (step 4), run on the extracted block as for findings 16 and 19.
     - not built yet, listed as `ibaprim:miss:settled_x_bias_leakage`
