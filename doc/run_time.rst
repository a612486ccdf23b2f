Run time
========

The whole-channel benches (inject, channel, adc and power) are transients of
the channel on transistors: 483 PSP transistors in the blocks, the 1024 DAC
units, each a kit cap_cmim with its own series resistor (2898 equations in
all), and the logic, either in d_cosim or, in power, as 160 kit cells. This
page shows where their time goes, which simulator settings they use, and
how far the codes that CI judges depend on those settings.

Every run named here was made with ``signoff sim signoff/puma.toml BENCH
--corner CORNER --samples 0`` on a copy of commit 892d6bd (spice/ as
committed there) carrying the benches of this page. The profiling decks
differed from the committed ones only in printing ``rusage all`` instead of
``rusage time`` and in writing the raw time points once before linearize.
The machine's 8 cores were shared with other simulations (load average 5
to 11), which stretched the CPU time of one Newton iteration from 3.6 ms to
5.9 ms between runs. Iteration counts do not depend on the load, so
settings are compared on them, and CPU seconds are given as measured.

Where the time goes
-------------------

ngspice's own account (``rusage all``) of inject at typical puts 85 % of the
analysis into the matrix load, which is device evaluation at every Newton
iteration. Matrix factor and solve take 6 % and 2 %. The 1024 DAC units are
linear and only enlarge the matrix, so they cost little. The time follows
the number of Newton iterations, three or a little more per time point.

Three things set the time points:

- Any circuit with XSPICE A devices gets trtol = 1 instead of 7 (the log says
  "Reducing trtol to 1 for xspice 'A' devices"), which makes the local
  truncation error check seven times tighter everywhere.
- Without a step limit in its tran line ngspice never steps further than
  tstep, 0.1 ns here, so every quiet tick of reset and amplification costs
  96 points.
- The ten conversion ticks hold more than half of the points, in two bursts
  a tick: the DAC bit switching 0.5 to 1 ns after the rising clock edge and
  the comparator's regeneration after the falling edge. These are the points
  that decide the codes.

Time points per tick of inject at typical, from the raw time points:

==========================  ===========  ==================  ================
Settings                    Conversion   Reset and tracking  Amplification
                            (1 to 10)    (0, 11 to 15)       (16 to 31)
==========================  ===========  ==================  ================
as committed                308          175                 101
0.5 ns step limit           268          121                 41
==========================  ===========  ==================  ================

With the 0.5 ns limit the quiet ticks are held by the two clock edges of
every tick, so a larger limit gains little more.

Settings
--------

The converting benches and power now step up to 0.5 ns (``tran 0.1n STOP 0
0.5n``) and keep everything else as signoff/puma.toml sets it: method=gear,
ngspice's reltol of 1e-3, and trtol of 1 for the benches with d_cosim. The
[spice] section is unchanged.

Inject at typical with each setting tried. Zero and half are the first 0 pC
code after the trim and the half-scale code. The trim code was 73 in every
run.

.. list-table::
   :header-rows: 1
   :widths: 34 13 11 9 13 10 10

   * - Settings
     - Time points (rejected)
     - Newton iterations
     - CPU s
     - Zero, half
     - error_lsb
     - Zero sample (V)
   * - as committed
     - 23753 (4043)
     - 70394
     - 377
     - 32, 444
     - -1.62
     - 0.264665
   * - 0.5 ns step limit (chosen)
     - 18071 (4146)
     - 59922
     - 331
     - 32, 444
     - -1.62
     - 0.264672
   * - set xtrtol=7
     - 16389 (1713)
     - 48245
     - 279
     - 33, 445
     - -1.62
     - 0.264719
   * - set xtrtol=7, 0.5 ns
     - 10462 (2078)
     - 37946
     - 221
     - 30, 444
     - +0.38
     - 0.264770
   * - method=trap, 0.5 ns
     - 13835 (2904)
     - 46430
     - 265
     - 33, 444
     - -2.62
     - 0.264664
   * - set xtrtol=7, reltol=1e-4, 0.5 ns
     - 20121 (4754)
     - 71813
     - 422
     - 32, 444
     - -1.62
     - 0.264662
   * - reltol=1e-4, 50 ps step limit
     - 47110 (7846)
     - 133104
     - 785
     - 32, 444
     - -1.62
     - 0.264647

Every setting sampled the same levels to within 0.13 mV (0.25 LSB), yet the
looser ones moved the zero code by up to 2 and the figure by up to 2 LSB,
two thirds of the inject row's limit of 3 LSB. With trap the zero sample was
equal to the committed one to 1 uV and still converted to 33 instead of 32,
so the conversion itself (the DAC switching and the comparator's
regeneration) carries the numerical error, and this sample lies close to
the decision level between 32 and 33. The deck of inject before the trim
cycle was added (750 ns, runs at typical on the same copy) showed the same: 51664 iterations and
codes 73 and 485 as committed, 34814 and 73, 486 with xtrtol=7, 27094 and
72, 483 with xtrtol=7 and a 1 ns limit, and 29076 and 72, 486 with
xtrtol=7 and method=trap.

So only the step limit is taken. It saves 15 % of the iterations of inject
and 16 % of those of channel, and it gave the committed settings' codes in
every run where both were made (inject at typical and fast_hot, channel at
typical). We stay above the 100 CPU-seconds per
simulated microsecond that we aimed for, because the rest of the saving
needs the looser truncation error check, which the converter's codes do not
allow yet.

Convergence of the codes
------------------------

Each converting bench ran once at the chosen settings and once at clearly
tighter ones, at typical and at fast_hot. The tighter settings are reltol of
1e-4 (ten times tighter), trtol of 1 and the default step limit of 0.1 ns
(five times tighter). For inject at typical the reference is the still
tighter run with a 50 ps step limit from the table above. A first reference
with reltol of 1e-5 and a 50 ps limit had not reached 440 ns of inject after
9 CPU-minutes and was stopped.

.. list-table::
   :header-rows: 1
   :widths: 9 9 12 22 30 18

   * - Bench
     - Corner
     - Settings
     - Codes
     - Sampled levels (V)
     - Figures
   * - inject
     - typical
     - as committed
     - 73, 32, 444
     - 0.286653, 0.264665, 0.486628
     - error_lsb -1.618
   * - inject
     - typical
     - chosen
     - 73, 32, 444
     - 0.286659, 0.264672, 0.486630
     - error_lsb -1.618
   * - inject
     - typical
     - reference, 50 ps
     - 73, 32, 444
     - 0.286635, 0.264647, 0.486610
     - error_lsb -1.618
   * - inject
     - fast_hot
     - as committed
     - 78, 33, 444
     - 0.288741, 0.264110, 0.485787
     - error_lsb -2.618
   * - inject
     - fast_hot
     - chosen
     - 78, 33, 444
     - 0.288750, 0.264120, 0.485798
     - error_lsb -2.618
   * - inject
     - fast_hot
     - reference
     - 78, 32, 444
     - 0.288733, 0.264103, 0.485781
     - error_lsb -1.618
   * - channel
     - typical
     - as committed
     - 73, 858, 32, 445, 1023, 32
     - 0.286653, 0.708734, 0.264682, 0.486707, 0.925440, 0.264689
     - gain_error_pct -0.1782, memory_lsb 0.014, order_errors 0
   * - channel
     - typical
     - chosen
     - 73, 858, 32, 445, 1023, 32
     - 0.286671, 0.708845, 0.264689, 0.486794, 0.925560, 0.264711
     - gain_error_pct -0.1782, memory_lsb 0.042, order_errors 0
   * - channel
     - typical
     - reference
     - 73, 858, 32, 444, 1023, 32
     - 0.286634, 0.708711, 0.264662, 0.486686, 0.925425, 0.264668
     - gain_error_pct -0.1782, memory_lsb 0.013, order_errors 0
   * - channel
     - fast_hot
     - chosen
     - 78, 950, 33, 490, 1023, 33
     - 0.288749, 0.756780, 0.264106, 0.510439, 1.002310, 0.264109
     - gain_error_pct 10.82, memory_lsb 0.005, order_errors 0
   * - channel
     - fast_hot
     - reference
     - 78, 949, 32, 489, 1023, 32
     - 0.288732, 0.756708, 0.264089, 0.510387, 1.002220, 0.264086
     - gain_error_pct 10.82, memory_lsb 0.005, order_errors 0
   * - adc
     - typical
     - chosen
     - 260, 260, 515, 516, 772, 772
     - (input from the bench)
     - code_errors 6
   * - adc
     - typical
     - reference
     - 260, 260, 515, 516, 772, 772
     - (input from the bench)
     - code_errors 6
   * - adc
     - fast_hot
     - chosen
     - 261, 261, 516, 517, 773, 774
     - (input from the bench)
     - code_errors 6
   * - adc
     - fast_hot
     - reference
     - 261, 261, 516, 517, 773, 773
     - (input from the bench)
     - code_errors 6

At typical the chosen settings give the reference's codes in inject and adc,
and in channel every code but that of 2 pC (445 against 444), which CI uses
only in the order check. The committed settings give 445 there as well. The
sampled levels of channel move by up to 0.13 mV (0.25 LSB) against the
reference, and memory_lsb by 0.03 LSB, far inside its limit of 0.5 LSB.

At fast_hot the reference converts the 0 pC samples to 32, while both the
chosen and the committed settings give 33 in inject (78, 33, 444 in either
run), with samples within 20 uV of the reference's. So inject's figure at
fast_hot is -2.62 LSB with the benches' own settings against -1.62 LSB
converged. This error comes with reltol of 1e-3, not with the step limit,
and it leaves 0.38 LSB to the row's limit of -3 LSB. In channel every
unclipped code after the trim is one higher than the reference (33, 950, 490
against 32, 949, 489), which leaves gain_error_pct, order_errors and
memory_lsb as they are. In adc at
fast_hot the last code is 774 against 773, and code_errors stays at 6 (the
row is open for the converter's offset). A run with xtrtol=7, reltol of 1e-4
and the 0.5 ns limit also gave 33 for the 0 pC sample of inject at fast_hot.

Run time of each bench
----------------------

The benches took these times at the chosen settings, and at the committed
ones where they were run (inject at both corners, channel at typical). Power
runs 160 kit cells of logic instead of d_cosim, which costs 31 ms an
iteration.

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 10 12 12 14

   * - Bench
     - Corner
     - Settings
     - CPU s
     - CPU s per us
     - Newton iterations
     - Iterations per us
   * - inject
     - typical
     - as committed
     - 377
     - 356
     - 70394
     - 66.4 k
   * - inject
     - typical
     - chosen
     - 331
     - 312
     - 59922
     - 56.5 k
   * - inject
     - fast_hot
     - as committed
     - 368
     - 347
     - 72338
     - 68.2 k
   * - inject
     - fast_hot
     - chosen
     - 294
     - 278
     - 60072
     - 56.7 k
   * - channel
     - typical
     - as committed
     - 721
     - 363
     - 127033
     - 64.0 k
   * - channel
     - typical
     - chosen
     - 528
     - 266
     - 106712
     - 53.8 k
   * - channel
     - fast_hot
     - chosen
     - 503
     - 254
     - 106903
     - 53.9 k
   * - adc
     - typical
     - chosen
     - 379
     - 191
     - 98774
     - 49.8 k
   * - adc
     - fast_hot
     - chosen
     - 371
     - 187
     - 98409
     - 49.6 k
   * - power
     - typical
     - chosen
     - 1232
     - 1311
     - 40115
     - 42.7 k

In the sign-off run of the README (commit cc573f5, old benches) inject took
up to 183 s for 0.75 us (244 s per us), channel 344 s for 1.675 us (205 s
per us), adc 267 s for 1.985 us (135 s per us) and power 381 s for 0.325 us.
A trim cycle would make inject 1.06 us and power 0.94 us long. inject runs
34 times in CI (four corners and 30 mismatch samples), so its trim cycle
alone would add about 50 CPU-minutes, and power would take about three
times its old time. A partial run of CI at commit 5b4cb42 on a loaded
machine had spent 25 minutes before it finished the inject row, so inject
was left untrimmed for a time. Its difference of two codes does depend on
the pedestal, by a code, so inject now trims and converts its pair at two
start levels half an LSB apart (doc/failures.rst, Test injection at the
trimmed pedestal), which makes it 1.675 us long. power does not depend on the
pedestal and keeps the operating point's first guess. The convergence
comparison above was made with an earlier trimmed inject deck.

Merged fingers of the extracted core
------------------------------------

Magic writes every finger of the drawn CSA core as a device of its own, 339
transistors where the schematic has 34, and every bench that holds the core
spends most of its device evaluation on them. ``make build`` therefore runs
tools/merge_fingers.py on Magic's netlist and writes
build/extracted_merged/puma_csa_core.spice, which both sign-off
configurations name as the core's ``extracted`` netlist. Fingers are merged
when they have the same model, gate, bulk, drain and source pair (in either
order) and the same w, l and every other parameter but the junction terms.
The merged device keeps one finger's w with m equal to the number of
fingers (``--multiplier``), and its as, ad, ps and pd are the mean of its
fingers' terms on each net. The script can also write one device with w
equal to the fingers' total width and ng equal to their number, which the
benches do not use, for the reason below. Every capacitor and resistor of Magic's netlist is kept as it is.
lvs matches the merged netlist (51 devices and 7 ports, as before), and pex
reports the same 2517 fF of wiring.

signoff extract refuses a configuration whose ``extracted`` file does not
exist yet, so the Makefile extracts Magic's netlist from a copy of
signoff/puma.toml without that key.

The kit's device cards divide the outer fringe capacitance by the number of
fingers (cfrw is 2e-16 / ng for the NMOS and 1e-16 / ng for the PMOS), so a
device with ng fingers carries the fringe of one finger only, as in the
schematic. Magic's netlist gives every finger its own fringe. The merged core
therefore has less gate overlap capacitance than Magic's, for example 118 fF
less from gate to source and again from gate to drain on the input device,
and 10 fF less on either side of the reset switch. The CSA output after
reset is 1.9 mV lower, most of it from the reset switch's feedthrough (10 fF
swinging 1.2 V into the 9 pF of CF is 1.3 mV). This moves every code of
inject by 3 (5 at fast_hot) and the trim code of channel by 3, and leaves
the figures as they are. Written with ``--multiplier`` (one finger's w, and
m equal to the number of fingers), the merged netlist keeps Magic's fringe
and gave Magic's codes and figures to the printed digits in inject and enc
at typical and in stability at all four corners, so ``make build`` writes
that form.

In mismatch runs the kit draws a threshold and a mobility offset for each
instance, with a sigma that falls as the square root of its total area, so a
merged device has the spread of the mean of its fingers, which is right for
parallel fingers. The kit's width and length offsets (4 nm and 2 nm) are
drawn once for each instance, though, as in the schematic, where Magic's
netlist averages them over the fingers. This matters only for short devices.
On the 0.13 um input device at its operating point (0.41 V gate, 0.3 V
drain, typical) 150 draws gave a current spread of 1.0 % for Magic's 60
fingers and 5.2 % for the merged device (5.0 % with ``--multiplier``), and
with the length offset set to zero all three gave 0.9 to 1.1 %. The merged
netlist therefore overstates the input device's mismatch, as the schematic
does. The width offset, which the merged netlist understates, is under
0.1 % of any finger's width in either netlist.

Runs at typical, unless named, with ``--samples 0`` on one core each, on the
same build:

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 14 14

   * - Bench
     - Magic's netlist
     - Merged (ng)
     - CPU s, Magic's
     - CPU s, merged
   * - inject
     - codes 85, 497, error_lsb -1.6178
     - codes 82, 494, error_lsb -1.6178
     - 347
     - 167
   * - inject (fast_hot)
     - codes 96, 507, error_lsb -2.6178
     - codes 91, 502, error_lsb -2.6178
     - 298
     - 182
   * - channel
     - trim code 85, gain_error_pct -0.29907, memory_lsb 0.036562
     - trim code 82, gain_error_pct -0.29907, memory_lsb 0.036557
     - 865
     - 405
   * - enc
     - 3474.6 e
     - 3443.1 e
     - 190
     - 42
   * - stability (four corners)
     - 63.03 to 71.60 deg
     - 63.67 to 72.17 deg
     - 272
     - 171
   * - power
     - 2.2960 mW
     - 2.2963 mW
     - 407
     - 400

The stability times are the sums over the four corners. Power spends its
time in the 160 kit cells of the logic, so the merged core saves it nothing.
Run side by side at a later time, inject took 197 CPU s in either form, and
enc 50 CPU s with ng and 68 with ``--multiplier``.

Cycle 0 on a fast clock
-----------------------

Every converting deck starts with rst_n, and the logic converts in ticks 1 to
10 of cycle 0 whatever the sampling gate held at the operating point. That
code never comes out with valid, yet its ten ticks cost as many time points
as a real conversion. A profile of inject at typical (``rusage all``, the
deck of commit 95e1820, one run on an idle core) put 2205 of its 10108
accepted time points into cycle 0's conversion, 2292 and 2209 into the two
conversions that give its codes, 2036 into the ticks of reset and tracking
and 1468 into amplification. A conversion tick holds about 220 points, in
bursts where the DAC bits and their delayed switches change (0.5 to 2.3 ns
after the rising edge) and where the comparator regenerates (4.8 to 7.3 ns).
A quiet tick of amplification holds 38, ten after each clock edge and the
rest at the 0.5 ns step limit. ngspice's own account gives 112 s of the
172 s to device evaluation and 44 s to factoring the matrix (3376
equations).

Two forms of a 2 ns clock for ticks 0 to 10 of cycle 0 were tried, each with
tick 11 and every later edge where the uniform clock puts them:

- Ticks 0 to 10 just before tick 11, rst_n released 1 ns ahead of them.
  inject at typical took 9220 points and 39170 Newton iterations against
  10108 and 43513 (10 % fewer), since the fast ticks still resolve every
  switching event (about 1300 points). Every code of inject, channel, adc
  and agree at typical and fast_hot was as in CI, but the sampler now let
  go of the CSA output 22 ns before tick 11 instead of 106 ns, the CSA's
  reset level had not settled by tick 16, and cycle 0's 0 pC sample at
  fast_hot came out 0.20 mV (0.37 LSB) lower than with the uniform clock.
- Ticks 0 to 10 from the usual tick 0, clk then resting low until tick 11.
  The samples then matched the uniform clock's to 10 uV at typical and 4 uV
  at fast_hot, but inject's 0 pC code at typical turned from 85 to 86
  (sample 0.28471 V against 0.284701 V), which moves its figure from -1.62
  to -2.62 LSB. That sample lies within a few hundredths of an LSB of a code
  edge, where the time step history of the conversion decides the code.

The first form changes what cycle 0 measures, and the second moves a code
for a saving of about 4 % of CI's analysis, so neither was taken.

Two solver settings were tried on inject as well. ``.options klu`` cut the
matrix factor time from 44 s to 13 s but needed 83927 iterations instead of
43513 (221 s against 172 s at typical, codes unchanged). ``set xtrtol=2``
cut the iterations by 14 % and gave codes 85 and 497 at typical but 95 and
507 at fast_hot, where the committed settings give 96. Neither was taken.

The converter deck of the linearity and agree benches is now written from
bench/adc.sp with its input source and stop time replaced
(bench/model_bench.py, converter_deck), where it used to repeat that deck's
blocks. The generated deck has the same blocks, inputs and stop time (3217
ns), and gave the converter tables of the CI run at 95e1820 (21.5, 21.0,
20.5, 21.0 and 22.0 LSB high at typical, 28.0, 27.0, 26.5, 27.0 and 28.5 at
fast_hot) and inl of 0.6480 and 1.1321 LSB in ``signoff sim
signoff/puma.toml linearity --samples 0 --corner typical,fast_hot``.

Profile of the present channel
------------------------------

A copy of inject's run folder at typical (commit 600cdc6, the deck cut to
400 ns) ran under ``perf record`` with signoff's own start-up file, which
sets one thread. Of its 114 s of analysis, 43 % went to the PSP devices'
evaluation (psp103.osdi) and 10 % to the maths library that it calls, 43 %
to ngspice itself, most of it in the sparse matrix factorisation, and 1.3 %
to the kit's resistors (r3_cmc.osdi). Icarus and the XSPICE bridges took
under 0.1 %. The channel holds 492 PSP transistors, 344 of them in the DAC
(switches, their drivers and the break-before-make delays of every bit), 64
in the injector, which is simulated as Magic extracts it, 34 in the merged
CSA core, 32 in the comparator and 18 in the sampling gate.

The raw time points of the first 130 ns show where the steps go in a tick
of the conversion: about 50 points between 0.5 and 1 ns after the rising
edge, where the trial bit's switches change, about 60 between 5 and 6 ns,
where the comparator regenerates after the strobe, and 200 to 270 in the
whole tick. These follow the truncation error check with the trtol of 1
that ngspice imposes with XSPICE devices.

The operating point took 11.3 s of analysis in every converting run,
because dynamic and then true gmin stepping fail before source stepping
finds it. With gmin stepping skipped (``optran 1 0 1 0 1u 0`` in the deck)
it took 1.9 s and gave the same reset level to ten digits, and inject at
typical gave its committed codes. The agree bench's channel at typical,
though, then stopped on 'Timestep too small' at 653 ns, in tick 2 of cycle
2, so the decks keep ngspice's order (doc/failures.rst, CI time).

The model ramp of the dnl and linearity benches steps the charge by 1/32
LSB, about 28,800 cycles of the model in Icarus, which took 13 of a dnl
run's 43 CPU-seconds at slow_cold. Its first pass now takes every eighth
point, and a second pass only the points between two coarse points whose
codes differ. The model has no noise and no memory between cycles, and a
SAR's code never falls as its input rises, so the skipped points carry the
code of both their neighbours. The dnl run took 29 CPU-seconds, and the 30
mismatch samples at slow_cold gave the same figures as before (lowest DNL
-0.3127 LSB in sample 9).

Convergence of inject at 600cdc6
--------------------------------

The convergence study above was made at 892d6bd, before the comparator,
the input device, the CSA load and the pedestal trim changed. inject was
run again at 600cdc6 (every block as in CI, the extracted core merged) with
``signoff sim ... inject --samples 0``, once as committed and then with
tighter settings in copies of signoff/puma.toml and bench/inject.sp. The
iteration counts are ngspice's ``rusage all``; the machine carried other
simulations, so CPU seconds are a rough guide.

.. list-table::
   :header-rows: 1
   :widths: 10 9 24 9 20 10 8 10

   * - Run
     - Corner
     - Settings
     - Codes
     - Sampled levels (V)
     - error_lsb
     - CPU s
     - Iterations
   * - committed
     - typical
     - reltol 1e-3, 0.5 ns step limit
     - 85, 497
     - 0.284701, 0.506340
     - -1.6178
     - 183
     - 45978
   * - tighter
     - typical
     - reltol 1e-4, 0.1 ns
     - 85, 497
     - 0.284674, 0.506321
     - -1.6178
     - 363
     - 88249
   * - reference
     - typical
     - reltol 1e-4, 50 ps
     - 85, 497
     - 0.284673, 0.506321
     - -1.6178
     - 388
     - 99016
   * - deep reference
     - typical
     - reltol 1e-5, 0.1 ns
     - 85, 497
     - 0.284673, 0.506319
     - -1.6178
     - 584
     - 148140
   * - committed
     - fast_hot
     - reltol 1e-3, 0.5 ns step limit
     - 96, 507
     - 0.287134, 0.508512
     - -2.6178
     - 204
     - 42621
   * - step only
     - fast_hot
     - reltol 1e-3, 0.1 ns
     - 96, 507
     - 0.287121, 0.508498
     - -2.6178
     - 233
     - 51410
   * - reltol only
     - fast_hot
     - reltol 1e-4, 0.5 ns
     - 97, 508
     - 0.287108, 0.508484
     - -2.6178
     - 332
     - 77480
   * - tighter
     - fast_hot
     - reltol 1e-4, 0.1 ns
     - 97, 508
     - 0.287109, 0.508485
     - -2.6178
     - 390
     - 84883
   * - reference
     - fast_hot
     - reltol 1e-4, 50 ps
     - 97, 508
     - 0.287108, 0.508484
     - -2.6178
     - 439
     - 96986
   * - deep reference
     - fast_hot
     - reltol 1e-5, 0.1 ns
     - 97, 508
     - 0.287106, 0.508481
     - -2.6178
     - 627
     - 142414

At typical the committed settings give the converged codes, and the sampled
levels agree within 30 uV (0.05 LSB). At fast_hot both codes come out one
lower than in every tighter run (96 and 507 against 97 and 508), and the
runs that change one setting at a time put this on reltol, not on the step
limit. The sampled levels move by under 0.05 LSB, and the other way, so the
error sits in the conversion. Both codes move together, so their difference
stays 411 and the figure is -2.6178 LSB in every run: the converged figure
meets the limit of 3 LSB with the same margin of one code as CI's. The
printed pedestal code at fast_hot is 96 against a converged 97. The
mismatch samples, slow_cold and slow_hot were not run at tighter settings,
and neither was any change of trtol.

Convergence of the trimmed inject
---------------------------------

The inject deck of 3a5bd35 trims vpre and converts its zero and half-scale
cycles at two start levels, on the DAC of that commit. It ran once more at
typical and fast_hot with reltol of 1e-4 and ngspice's default step limit
of 0.1 ns (copies of signoff/puma.toml and bench/inject.sp, ``signoff sim
... inject --samples 0``) and is compared here with the CI run at 3a5bd35.
The codes are the trim code, then the zero and half-scale codes at the
trimmed start level and half an LSB lower.

========  ============  =====================  =============================  =========  ======
Corner    Settings      Codes                  Sampled levels (V)             error_lsb  CPU s
========  ============  =====================  =============================  =========  ======
typical   CI            80; 32, 446; 32, 445   0.259257, 0.480878, 0.259010   -0.62      396
typical   tighter       80; 32, 445; 32, 445   0.259225, 0.480857, 0.258965   -0.62      886
fast_hot  CI            87; 32, 445; 32, 445   0.257979, 0.479332, 0.257701   -0.62      471
fast_hot  tighter       87; 32, 445; 32, 444   0.257955, 0.479305, 0.257674   -1.62      1018
========  ============  =====================  =============================  =========  ======

(The sampled levels are those of the first three cycles after the trim.)
The tighter settings move one half-scale code by one at each corner, and
the figure at fast_hot from -0.62 to -1.62 LSB, still 1.38 LSB inside the
limit. The sampled levels move by under 50 uV (0.1 LSB), so again the
conversion carries the numerical error. The mismatch samples and the slow
corners were not run at tighter settings.

The same comparison was made again on the tree of fce3d2f, with the
comparator's 768/0.13 um pair, with reltol of 1e-4 and the 0.1 ns step
limit in copies of signoff/puma.toml and bench/inject.sp. The CI rows come from a scratch run of that tree at CI's
settings, whose codes equal those of the CI run at fce3d2f, before
bench/inject.sp took rshunt. The runs were made beside other simulations,
so their CPU times are left out.

========  ============  =====================  ==========================  =========
Corner    Settings      Codes                  Sampled levels (V)          error_lsb
========  ============  =====================  ==========================  =========
typical   CI            69; 32, 446; 32, 446   0.26516, 0.48677, 0.26491   +0.38
typical   tighter       69; 32, 446; 32, 445   0.26512, 0.48675, 0.26486   -0.62
fast_hot  CI            78; 32, 445; 31, 444   0.26279, 0.48415, 0.26252   -0.62
fast_hot  tighter       78; 32, 445; 31, 445   0.26277, 0.48413, 0.26249   -0.62
========  ============  =====================  ==========================  =========

Again one half-scale code moves by one at each corner and the sampled
levels by under 50 uV, and both figures stay at least 2.38 LSB inside the
limit.

A conversion only for a valid sample
------------------------------------

After rst_n the logic converts in ticks 1 to 10 of cycle 0 whatever the
sampling gate held at the operating point, and no bench reads that code. On
a scratch copy of commit 2c14b28 the strobe window and the trial bits were
gated with the logic's sample_good flag, so that the SAR only runs on a
sample that will be put out as valid. inject at typical and fast_hot and
channel at typical gave every code of the committed logic (85 and 497, 96
and 507, and 85, 858, 33, 444, 1023 and 33) and the same figures, but for
channel's memory_lsb, which moved from 0.0366 to 0.0365 LSB, while inject
took 166 s of analysis at typical, against 183 to 209 s for the committed
logic in runs on the same machine under other loads. The change is not taken
yet: the power bench measures cycle 0, so it would have to simulate one
cycle more, and the logic bench, its tick table, the gate-level bench and
the flow have to follow the new strobe window. Its saving is the share of
cycle 0's conversion in every converting run, about a fifth of inject and a
tenth of channel and the converter runs.

CI on two cores
---------------

A CI machine may have two cores, where .ci/run must end within CI's 120
minutes. The whole of .ci/run ran once on a fresh clone of commit 2c14b28,
with the shared lock beside it and an empty HOME, pinned to two of this
machine's 8 cores (``taskset -c 0,1 bash .ci/run``, timed by GNU time),
while the other cores carried at most two further simulations in its
first 35 minutes and were idle after. It ended with exit 0 after 151 minutes
(2:30:57) and took 283 CPU-minutes (16884 s user, 122 s system). signoff's
two configurations took 150 minutes of it, the spec check of
signoff/puma.toml alone 133 minutes and its faults 16 minutes.
tools/cpu_time.py counted 280 minutes of analysis:

=========  =====  ===============  ==============
Bench      Runs   Longest run (s)  Total (min)
=========  =====  ===============  ==============
inject     34     350              124.0
agree      4      787              45.8
dnl        60     41               31.6
channel    4      464              28.7
linearity  4      430              26.4
enc        4      105              6.6
power      1      379              6.3
stability  8      43               4.5
settle     4      56               3.2
flow       1      119              2.0
sample     8      9                1.0
logic      2      4                0.1
=========  =====  ===============  ==============

This misses the 100 minutes on two cores and the 180 CPU-minutes that CI
must keep, and would not end within CI's 120 minutes on a two-core
machine (signoff/pending, ci_time).
