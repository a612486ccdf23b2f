Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases
through it at the worst corner, and was changed where a case failed. A second
reading of the plan and the specification added four cases (C1 to C4 below).
This table keeps each failing case, its fix, and the test or run that covers it
now. Rows name a bench of signoff/puma.toml or a make target, and a result of
the run named in the README, or the pending row that keeps the item open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - ENC at slow_hot is 4030 to 4430 e with a 15 pF CSA load, because a
       single stage gives sqrt(gamma kT CF Ctot / CLeff) whatever its gm.
     - high
     - 16 pF MIM load on the CSA output, folding PMOS gm at most 0.6 of the
       input's, input gm of at least 15 mS at slow_hot.
     - enc at every corner, its shares printed, with the comparator counted since the review of the first landing (L1). Met, figures in the README; make noise-table lists the core's devices on the schematic.
   * - R2
     - At slow_cold a 0.50 to 0.55 V baseline needs vpre above the 0.7 V pin
       range with Cinj = 2 pF, and 4 pC overflows vrefp.
     - high
     - Cinj = 4 pF, baseline kept within 0.29 to 0.58 V.
     - Every converting bench prints its trimmed vpre_v and the baseline
       vbase_v. With the 600 um input device the baselines run from 0.311 to 0.482 V (enc bench), inside the 0.29 V to 0.58 V that the pin range allows. The crossing run at ss with cap_bcs converted 4 pC to code 949 (doc/runs_outside_ci.rst).
   * - R3
     - Trimmed at 27 C and run at 85 C, the start level falls below vrefn.
     - medium
     - Re-trim in the system; the datasheet gives the drift and interval.
     - make drift (doc/runs_outside_ci.rst): the pedestal falls by 1.38
       codes per degree at typical, so the tester trims again after 5.8
       degrees (doc/tester_procedure.rst, step 2). The datasheet is
       pending.
   * - R4
     - After 4 pC the DAC dumps its charge on the reset CSA at tick 12 and the
       residue moves the next pedestal.
     - high
     - Plates and bus park at vrefn at tick 11, so the reconnect charge is the
       same every cycle.
     - channel converts 4, 0, 2, 6 and 0 pC after its trim cycle, row channel_memory, figures in the README.
   * - R5
     - About 2 ns after a trial edge the DAC is still 5 to 9 LSB off at
       slow_cold, so codes go missing near 512.
     - high
     - DAC and references within 0.25 LSB at every decision.
     - The linearity bench's converter run at every corner, with the inputs of the adc bench, row adc_code_errors. Open: every code reads high by the comparator's kickback offset in the converter, which the channel's pedestal trim absorbs (pending row adc_code_errors, doc/failures.rst).
   * - R6
     - Behind a bond wire an MSB trial rings and leaves about 18 LSB at the
       strobe.
     - medium
     - References from the ASIC's buffer (10 ohm), damping and decoupling in
       puma_dac.
     - The converter runs of linearity and agree at every corner through 10 ohm. The package-model run (make package, on the adc bench of bench/adc.toml) is listed as
       package_run.
   * - R7
     - At slow_cold both devices of the sampling gate are nearly off at
       mid-swing, and a full-swing step hides it.
     - high
     - Worst of full-swing steps and steps to mid-swing; gate and bus switch
       under 250 ohm from 0.267 to 0.77 V at slow_cold.
     - sample at every corner with ron_max_ohm, and the fault
       sample_nmos_only. Met: at most 0.127 LSB and 170 ohm (slow_cold); the fault fails the row.
   * - R8
     - The first sample after rst_n is the reset baseline and is flagged
       valid; a sync mid-cycle samples a partly settled output.
     - medium
     - valid low for the first code after rst_n and after a sync outside
       ticks 1 to 10.
     - make logic-test: rst_n release, syncs at ticks 0, 5, 10, 11, 14 and
       20. 16567 checks passed, 0 failed. The logic bench around the model
       (logic_bench row) repeats these cases with the channel's codes.
   * - R9
     - 110 runs of 3 minutes exceed the CI budget.
     - medium
     - 200 core-minutes with faults.
     - CI prints each bench's CPU time, command benches included. Missed:
       the run of .ci/run at commit 42db4bd took 47.0 minutes on 8 cores and
       284 core-minutes of analysis, 106 of them in inject's 34 runs and 94
       in the model benches, with the extracted core's fingers merged (396
       at ed6f2dd before the merge), and the run at 1000bfa 47.2 minutes and
       291 CPU-minutes. Open in signoff/pending (ci_time).
   * - C1
     - The reset switch's thermal noise freezes about 2250 e on the input at
       slow_hot, which the 300 e budget for switches leaves out; weighting
       only the input-node voltage counts 1400 e of it.
     - high
     - enc weights the whole frozen charge, Cin vin + Cinj (vin - vplate) +
       CF (vin - vout), and the reset path's resistance was chosen with it.
     - enc at every corner. Met: reset share 1884 to 2491 e of the 3173 to 3831 e total.
   * - C2
     - The comparator loop has half a tick, and a slow register could take
       the previous decision while every row still passes on RTL.
     - high
     - The kit cells' worst delays at ss, 1.08 V, 85 C (0.45 ns clock to
       output, 0.5 ns cmp setup) are in the d_cosim bridges at every corner.
     - inject, channel and the converter runs of linearity and agree at every corner, which run with these delays. With them, and the comparator's 2.9 ns at slow_cold from a run of bench/comparator.sp, the loop keeps about 1 ns. The flow's SDC carries
       the same budgets (flow_setup, flow_hold); G2 and G3 below say how
       they differ from the bridges' delays.
   * - C3
     - Parked with its top plate open, the DAC keeps the previous sample, so
       the reconnect charge at tick 12 depends on the previous pulse.
     - high
     - The top plate closes to vcm at tick 11 while the plates sit at vrefn.
     - channel_memory at every corner. Met: channel_memory 0.005 to 0.040 LSB. A channel run at fast_hot on a copy of the logic with the plan's parking (top plate closing at tick 12) gave 3.68 LSB against 0.017 LSB with the fix, so the case held.
   * - C4
     - A sync taken in tick 31 by an aligned system clears valid every cycle.
     - medium
     - A sync in tick 31 changes neither the cycle nor valid.
     - make logic-test, six syncs in a row at tick 31, every code valid.
       Passed in make logic-test.

Review of the first landing
---------------------------

The first landing was read again from its netlists, benches and logs, with
review runs on a scratch copy. Each finding below was repaired in this design
pass.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - L1
     - enc left the comparator out. Its input noise, estimated by hand at 31
       to 50 uV, is 1700 to 2800 e at the input, which takes fast_hot from
       3831 e to between 4600 and 5000 e.
     - high
     - The enc bench adds a .noise estimate of the comparator (its input pair
       at the integration operating point, weighted by the integration
       window, referred through the top plate's attenuation and CF). The
       input device went to 600/0.13 um, the CSA load to 24 pF and the
       comparator inputs to 384/0.13 um (doc/failures.rst, three attempts).
     - enc at every corner, comparator_e printed. See the README for the
       figures of the run that made them.
   * - L2
     - The trim from the reset operating point can't see the reset switch's
       charge at release, so the pedestal sat at codes 70 to 78 instead of
       32, and it can't see the detector's capacitance.
     - medium
     - The channel bench trims as the tester does: a 0 pC cycle is
       converted and vpre is corrected by the code's distance from 32 within
       the same transient (doc/tester_procedure.rst). inject trims too
       (N5). power keeps the first guess, because its figure doesn't depend
       on the pedestal.
     - channel and inject print trim_code, vpre_v and pedestal_code at every
       corner.
   * - L3
     - The converter's error changes with the code (+4.7, +3.4 and +4.0 LSB
       at 0, 2 and 4 pC at typical), an end-point INL of about 1 LSB that a
       model with an ideal converter would not show.
     - high
     - See doc/failures.rst, ADC offset, attempt 3.
     - The linearity bench's converter run at every corner (row adc_code_errors).
   * - L4
     - Codes depend on the simulator's tolerances by one or two LSB on
       inject at typical.
     - medium
     - The converting benches were run once at tighter tolerances and their
       codes compared (doc/run_time.rst).
     - doc/run_time.rst.
   * - L5
     - A whole-channel transient took 150 to 380 s and CI 35 minutes.
     - medium
     - The time was measured before anything changed (doc/run_time.rst), and
       the settings were chosen from that profile. Every DAC unit is kept.
     - CPU time of each bench, printed by CI.

Review of the changed plan
--------------------------

The changes of this design pass (a 20 pF CSA load, a 600/0.13 um input
device, a 384/0.13 um comparator pair, and the comparator counted in enc)
were reviewed from the specification and the changed plan alone, by working
cases at the worst corner by hand. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - P1
     - The top plate's kT/C, about 26 uV at 85 C, is 1660 to 1730 e at the
       input and seems missing from the noise budget.
     - high
     - No fix: the amplification share is the .noise of the charge that the
       DAC holds when the top plate opens, so the top switch's noise is in
       it (enc.enc_dac_top_switch_e, 770 to 1090 e). The hand
       estimate takes the bottom plates as grounded; in the circuit they
       reach ground through the gate and the CSA's load.
     - enc at every corner, its dac_top_switch share.
   * - P2
     - enc keeps 22 e of margin at fast_hot on the schematic, less than the
       extracted core's wiring may take.
     - high
     - Margin stated in the README; enc is judged with the drawn core
       extracted.
     - enc at every corner on the netlist that CI simulates.
   * - P3
     - 4 pC at slow_cold ends at 0.712 V with CF = 9 pF, at the edge of the
       70 dB range.
     - high
     - No fix: at slow_cold the MIM is at cap_wcs (CF about 9.9 pF), so
       4 pC ends at 0.67 V. The INL over the range is the linearity row's,
       on the model with each corner's open-loop curve.
     - channel at slow_cold (4 pC code); linearity at every corner (inl).
   * - P4
     - The SAR loop keeps 0.46 ns at slow_cold, not 0.8 ns, because the
       strobe also leaves the logic 0.45 ns after the clock edge.
     - medium
     - Plan corrected. The benches already model the strobe's delay.
     - channel, inject and the converter runs at every corner; comparator bench prints
       the decision time at every corner.
   * - P5
     - The memory after a 6 pC overload goes from 0.47 LSB at 20 pF to
       1.7 LSB at 24 pF, so a small extra load crosses the 0.5 LSB row.
     - medium
     - Load kept at 20 pF, because 16 pF fails enc. The row is judged at
       every corner on the extracted core.
     - channel_memory at every corner.
   * - P6
     - Power at typical has no total by block and may be near the limit.
     - medium
     - The power bench prints each block's share.
     - power at typical.
   * - P7
     - vcm is not in the levels table.
     - low
     - Added.
     - doc/architecture.rst.

Review of the logic's output gating and the flow
------------------------------------------------

To meet the 0.45 ns output budget in the stock flow, csa_rst and dac_trk
now take their falling-edge change from clk itself (doc/failures.rst, Logic).
This change and the flow's SDC were reviewed by a reviewer who had no part
in them, from the RTL before and after, doc/architecture.rst, the d_cosim
bridges, both logic testbenches and flow/. The reviewer ran make logic-test,
make logic-bench, a random comparison of the old and new logic at zero delay
(about 40 M comparisons, no mismatch and no extra toggles), one run of
flow/run.sh and short OpenSTA reports on its result, and no analog bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and result
   * - G1
     - At the rising edge of tick 0, reset_rise rises while ~clk falls and
       track_rise falls while clk rises, at the sample instant. The gates
       stay clean only while clk reaches them before the flop outputs, a
       margin that one tree build gave (0.12 ns at fast) and that the
       glitch checks held at 0 ps.
     - medium
     - The flow's STA holds each glitch check to 0.1 ns, and counts it in
       the hold slack. make gate-level simulates the routed netlist with
       its SDF and counts glitches at the gates' inputs.
     - flow (flow_hold): 0.023 ns at fast, the glitch checks setting it.
       Outside CI, make gate-level (doc/runs_outside_ci.rst): the routed
       netlist with its SDF at slow and fast, no glitch and no mismatch
       against the tick table, the smallest margin at a gate 0.151 ns
       (dac_trk, fast, no derate).
   * - G2
     - The SDC counts the 0.45 ns from the registers' mean clock arrival,
       the bridges from the clk pin. At slow the routed logic puts csa_rst
       out 1.003 ns and dac_top 0.946 ns after the pin, so the DAC trials
       have about 0.5 ns less to settle than in the benches.
     - medium
     - make routed-delays runs channel, adc and inject with the routed
       delays from the pin at the slow corners (doc/runs_outside_ci.rst).
     - Outside CI: every code of channel, adc and inject at slow_cold and
       slow_hot as in CI (inject 76 and 489, 76 and 488, error_lsb -0.62
       and -1.62 LSB, with and without the delays).
   * - G3
     - cmp at 7.8 ns from the reference flop's clock is 8.37 ns after the
       pin at slow, and the routed path needs cmp about 0.75 ns before the
       edge against the bridges' 0.5 ns. With the strobe at 5.3 ns and a
       3.4 ns decision, the loop keeps 0.15 to 0.2 ns instead of 0.46 ns.
     - medium
     - As G2, with cmp taken 0.75 ns before the edge.
     - Outside CI, as G2: the comparator loop held at slow_cold and
       slow_hot in channel, adc and inject.
   * - G4
     - No duty-cycle or jitter term in the SDC. Gating with clk adds no new
       duty-cycle dependence, but the strobe loop's margin is about 5 % of
       duty cycle.
     - medium-low
     - None. The datasheet asks for a 50 % clock.
     - doc/datasheet.md (pins, clk).
   * - G5
     - False paths from reset_fall, track_fall and strobe_window to the
       ports, and no min-delay check on csa_rst, dac_trk and cmp_strobe,
       leave only the glitch checks against early arrival.
     - low
     - Kept. Those flops change half a period ahead of the opposite edge.
     - flow (flow_hold, glitch checks).
   * - G6
     - The SPEF is scaled by capacitance only (1.12 and 0.88), and the
       10 fF port load is assumed, not routed.
     - low
     - Stated in doc/architecture.rst and the datasheet.
     - flow at both corners.
   * - G7
     - doc/architecture.rst said ss, 1.08 V and 85 C for the logic, while
       the kit's slow Liberty is at 125 C, and did not say how csa_rst and
       dac_trk change.
     - low
     - doc/architecture.rst, Logic, corrected.
     - doc/architecture.rst.

Review of the landed specification
----------------------------------

The landed channel, with every locked row met on the extracted core, was
read again from its netlists, benches, layout scripts and the logs of a
clean-clone CI run at 600cdc6, with review runs on scratch copies. Its
findings keep the numbers M1 to M10 of that review. The rows below say what
covers each one now, or that it is open and which work will cover it. Rows
N1 to N3 are further points of the same reading, and N4 and N5 later
findings on the documents and on inject.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and result
   * - M1
     - The comparator's noise is estimated with both inputs on vcm, so
       vcm's noise cancels, while in the channel the other input is the
       top plate sampled at tick 0 (34.9 uV and 4095 e instead of 31.6 uV
       and 3995 e at fast_hot). vrefp, vrefn and vpre are counted
       noiseless.
     - high
     - enc counts vcm, vrefp, vrefn, vpre, vtest and the DAC's switches
       behind their stated sources, each pin's share printed; puma_dac
       decouples vcm and the references, and the comparator's pair
       integrates at a lower current density (768/0.13 um, 48 um tail).
     - enc at every corner: 3931 e at fast_hot, met.
   * - M2
     - The sampled charge leaves out the top plate's parasitic, about 10 %
       on the top switch's share.
     - medium
     - Open, with M1.
     - enc at every corner.
   * - M3
     - Every code reads 12 to 28 LSB high, because the pair's kickback is
       cancelled on one input only.
     - high
     - Open. The comparator's input is redesigned so that kickback and
       vcm's noise are common to both inputs.
     - adc_code_errors (signoff/pending), counted by the linearity bench's
       converter run at every corner: 6, 5, 6 and 6 wrong codes at typical,
       slow_cold, slow_hot and fast_hot.
   * - M4
     - The converter's error jumps near the carries, and nothing measures
       the code widths there, since dnl leaves the converter out.
     - medium
     - Open. Transition levels at every major carry, fed to the model.
     - dnl_converter_error (signoff/pending).
   * - M5
     - The decision takes 3.4 ns at 0.25 LSB at slow_cold, and the SAR
       loop keeps 0.37 ns (0.15 to 0.2 ns with routed delays), while the
       flow times cmp at 7.8 ns.
     - medium
     - Open, with the redesign of M3: decision time against residue to
       1/16 LSB and the flow's cmp delay from it.
     - flow_setup and the comparator bench, when that redesign lands.
   * - M6
     - The pedestal falls by 1.38 codes a degree, so a channel trimmed at
       27 C clips near 50 C.
     - high
     - Open. The start level is to track the input device's reset level.
     - A pedestal_drift row of the project's own, when that design lands.
       make drift records the present drift (doc/runs_outside_ci.rst).
   * - M7
     - CI takes 281 to 291 CPU-minutes, about 150 minutes on two cores
       against CI's 120.
     - high
     - Open after a fourth attempt: the adc bench's inputs joined the
       transistor converter run of the linearity bench, and the model ramp
       simulates only where the code changes. Skipping the conversion of the
       sample after rst_n is measured and not taken yet.
     - ci_time (signoff/pending): the clean-clone run at 2c14b28 on two
       cores took 151 minutes and 283 CPU-minutes (doc/run_time.rst, CI on
       two cores).
   * - M8
     - Decks that start from an operating point pass on ngspice's silent
       fallback to a transient operating point.
     - medium
     - ``optran 1 1 1 0 1u 0`` in [spice] init of signoff/puma.toml and
       signoff/puma_csa.toml, so that such a run voids.
     - Every deck and command bench of both configurations. In the two-core run at 2c14b28 no operating point failed and every figure
       was that of the run at 1000bfa, but inl, within 0.002 LSB.
   * - M9
     - The model's untrimmed 0 pC code is 53 where the transistors give
       85, and a model bench in a folder with a capital letter waits 17
       minutes on its lock instead of failing.
     - medium
     - The hang is repaired: the model benches link each co-simulation
       image into their run folder under a lower-case name, refuse any
       path that lowercasing would change, treat an image that did not
       load as a failed run, and stop every ngspice and vvp run at a time
       limit (4 minutes for block runs and model runs, 15 for the
       transistor converter and channel). The model's reset charge and
       temperature term are open.
     - tests/test_model_bench_runs.py; agree at typical from a clone in a
       folder with a capital letter gave code_delta_lsb 0. A model_pedestal
       row of the project's own, when the model's reset charge lands.
   * - M10
     - Cinj and CF are drawn in two blocks with different units, supplies
       are labelled mid-cell, the input device's gate is contacted at one
       end only, and three analog blocks are undrawn.
     - medium
     - Open. One common-centroid array for CF and Cinj, edge straps, a
       resistance extraction of the core and the rest of the channel drawn.
     - A later layout pass.
   * - N1
     - inject's codes were shown converged at 892d6bd, before the
       comparator, input device, load and trim changed, and its fast_hot
       figure is one code from the limit.
     - medium
     - Run again on the present design at tighter settings. At typical the
       codes are converged. At fast_hot both codes come out one lower than
       converged (96 and 507 against 97 and 508), from reltol, so the
       figure is the same -2.62 LSB with the same one-code margin.
     - doc/run_time.rst, Convergence of inject at 600cdc6, and Convergence
       of the trimmed inject (3a5bd35: -1.62 LSB at fast_hot at tighter
       settings, -0.62 LSB in CI).
   * - N2
     - make noise-table had not been run on this design, so no figure
       showed the drawn core's devices.
     - low
     - make noise-table lists every transistor and resistor of the core
       and the injector (tools/noise_table.py fails on any device left
       out).
     - README, Noise by device: the run on the netlists of fce3d2f, on the
       schematic.
   * - N3
     - make demo printed nothing for 7 of its 7.5 minutes, and a wrong
       PDK_ROOT failed inside Magic.
     - low
     - The demo prints each code as the channel converts, and make kit
       checks the kit's paths under PDK_ROOT before any build step.
     - tests/test_kit_check.py; make demo (README, Getting started).
   * - N4
     - The documents did not say how ENC is weighted, or that Vbase moves
       for a long time after power-up.
     - low
     - The Noise budget states the weighting, and the trim step waits for
       Vbase to settle.
     - doc/architecture.rst; doc/tester_procedure.rst, step 1.
   * - N5
     - Trimmed as the tester trims, inject read -3.62 LSB at fast_hot: a
       code difference rounds with the pedestal's place within its code.
     - high
     - inject trims and takes two start levels; pin decoupling and wider
       vrefn switches in puma_dac.
     - inject, inject_mismatch, make inject-crossings: -0.62 to -1.62 LSB.
