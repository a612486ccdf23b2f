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
     - enc at every corner, each device's share printed. Met: 3173 to 3831 e. At slow_hot the largest shares are the input device (1869 e), the folding source (1713 e) and the DAC top switch (1099 e).
   * - R2
     - At slow_cold a 0.50 to 0.55 V baseline needs vpre above the 0.7 V pin
       range with Cinj = 2 pF, and 4 pC overflows vrefp.
     - high
     - Cinj = 4 pF, baseline kept within 0.29 to 0.58 V.
     - Every converting bench prints its trimmed vpre_v and the baseline
       vbase_v. Baselines 0.350 to 0.514 V and vpre 0.186 to 0.555 V over the corners, inside the pin range. The crossing run is listed as crossing_runs.
   * - R3
     - Trimmed at 27 C and run at 85 C, the start level falls below vrefn.
     - medium
     - Re-trim in the system; the datasheet gives the drift and interval.
     - Listed as drift_runs and datasheet.
   * - R4
     - After 4 pC the DAC dumps its charge on the reset CSA at tick 12 and the
       residue moves the next pedestal.
     - high
     - Plates and bus park at vrefn at tick 11, so the reconnect charge is the
       same every cycle.
     - channel converts 4, 0, 2, 6 and 0 pC, row channel_memory. Met: 0.005 to 0.040 LSB.
   * - R5
     - About 2 ns after a trial edge the DAC is still 5 to 9 LSB off at
       slow_cold, so codes go missing near 512.
     - high
     - DAC and references within 0.25 LSB at every decision.
     - adc at every corner, row adc_code_errors. Open: every code reads 2 to 6 LSB high at every corner, the converter's own offset, which the channel's pedestal trim absorbs (pending row adc_code_errors).
   * - R6
     - Behind a bond wire an MSB trial rings and leaves about 18 LSB at the
       strobe.
     - medium
     - References from the ASIC's buffer (10 ohm), damping and decoupling in
       puma_dac.
     - adc at every corner through 10 ohm. The package-model run is listed as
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
       20. 16567 checks passed, 0 failed. The logic_bench row of signoff waits for the model.
   * - R9
     - 110 runs of 3 minutes exceed the CI budget.
     - medium
     - 200 core-minutes with faults.
     - CI prints each bench's CPU time. 141 CPU-minutes with the fault's reruns, 21 minutes on 8 cores. A whole-channel run takes up to 344 s, over the 2 minutes of the plan (doc/failures.rst).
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
     - adc, inject and channel at every corner. The channel, inject and adc benches run with these delays. With them, and the comparator's 2.9 ns at slow_cold from a run of bench/comparator.sp, the loop keeps about 1 ns. The flow's boundary
       constraints are listed as flow_constraints.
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
