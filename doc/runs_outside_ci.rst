Runs outside CI
===============

CI judges the channel at the four locked corners. The runs below look past
them: the blocks at corners that the specification's ranges allow but the
limits leave out, the pedestal at a vpre trimmed once at typical, and the
converter with its references bonded through a package. Each has a make
target, and each set below names the commands that made its figures.

Unless its section says otherwise, every run was made on 2026-12-22 between
04:32 and 05:35 UTC with ``--samples 0``, on spice/ as committed in 5b4cb42,
with puma_csa_core and puma_injector extracted from the drawn cells in
build/layout and the other blocks as schematics. The routed-delay and
gate-level runs were made later, on the spice/ of ed6f2dd. puma_dac
(decoupling on vcm and the references and wider vrefn switches, 3a5bd35)
and the comparator (a wider pair and a narrower tail, fce3d2f) have changed
since. The crossings, Inject at the crossings and the last package runs
were made again on the tree of fce3d2f.

Crossings
---------

bench/crossings.toml adds four corners to those of signoff/puma.toml.

==============  =======  ======  =====  ===============
Corner          Process  Supply  Temp.  Resistors, MIM
==============  =======  ======  =====  ===============
slow_cold_high  ss       1.32 V  0 C    wcs
fast_hot_low    ff       1.08 V  85 C   bcs
slow_fast_caps  ss       1.08 V  0 C    bcs
fast_slow_caps  ff       1.32 V  85 C   wcs
==============  =======  ======  =====  ===============

``make crossings`` runs the shortest bench of each block at each of them and
the channel at slow_fast_caps, where the low MIM values give the most codes
per pC. ``make crossings`` ran on 2026-12-24 from 02:39 to 02:54 UTC on a
copy of the tree of fce3d2f, beside other simulations. It runs the blocks
one after another and then the channel, on a copy of bench/crossings.toml
that differs for settle only, as described below::

  signoff sim bench/crossings.toml BENCH --samples 0 --corner CORNER --out build/outside_crossings/BENCH-CORNER
  signoff sim bench/crossings.toml channel --samples 0 --corner slow_fast_caps --out build/outside_crossings/channel

The comparator has no locked row. We judge its decision time against the
3.86 ns that the logic leaves between the strobe and the setup time of the
next rising clk edge (doc/architecture.rst), and leave its offset unjudged,
because the pedestal trim absorbs it.

.. list-table::
   :header-rows: 1
   :widths: 11 15 40 16 10

   * - Bench
     - Corner
     - Figures
     - Limit
     - Result
   * - stability
     - slow_cold_high
     - pm_deg 71.6 (reset 71.6, amplification 88.8)
     - at least 60 deg
     - met
   * - settle
     - slow_cold_high
     - error_lsb 0.0073
     - at most 0.5 LSB
     - met
   * - sample
     - slow_cold_high
     - error_lsb 0.0125, ron_max_ohm 55.8
     - at most 0.5 LSB
     - met
   * - comparator
     - slow_cold_high
     - delay_ns 2.54, offset_mv -8.17, power_uw 657
     - delay at most 3.86 ns
     - met
   * - stability
     - fast_hot_low
     - pm_deg 62.2 (reset 62.2, amplification 88.5)
     - at least 60 deg
     - met
   * - settle
     - fast_hot_low
     - error_lsb 0.157 (v150 0.77135 V, vfinal 0.77144 V), error_zero_lsb 0.0034
     - at most 0.5 LSB
     - met
   * - sample
     - fast_hot_low
     - error_lsb 0.0130, ron_max_ohm 51.4
     - at most 0.5 LSB
     - met
   * - comparator
     - fast_hot_low
     - delay_ns 1.32, offset_mv -3.32, power_uw 397
     - delay at most 3.86 ns
     - met
   * - stability
     - slow_fast_caps
     - pm_deg 66.0 (reset 66.0, amplification 88.9)
     - at least 60 deg
     - met
   * - settle
     - slow_fast_caps
     - error_lsb 0.0324
     - at most 0.5 LSB
     - met
   * - sample
     - slow_fast_caps
     - error_lsb 0.0426, ron_max_ohm 169.9
     - at most 0.5 LSB
     - met
   * - comparator
     - slow_fast_caps
     - delay_ns 3.10, offset_mv 7.23, power_uw 388
     - delay at most 3.86 ns
     - met
   * - stability
     - fast_slow_caps
     - pm_deg 68.8 (reset 68.8, amplification 88.7)
     - at least 60 deg
     - met
   * - settle
     - fast_slow_caps
     - error_lsb 0.0400
     - at most 0.5 LSB
     - met
   * - sample
     - fast_slow_caps
     - error_lsb 0.0423, ron_max_ohm 33.8
     - at most 0.5 LSB
     - met
   * - comparator
     - fast_slow_caps
     - delay_ns 1.17, offset_mv -31.01, power_uw 670
     - delay at most 3.86 ns
     - met
   * - channel
     - slow_fast_caps
     - codes 87 (trim), 951 (4 pC), 33, 491 (2 pC), 1023 (6 pC), 33;
       gain_error_pct 10.94, order_errors 0, memory_lsb 0.069
     - 4 pC below code 1000; gain within 15 %
     - met

At fast_hot_low the CSA comes within 0.157 LSB of its final value 150 ns
after 4 pC, and a 0 pC cycle sits at 0.281 V, just above the start level of
0.267 V. Its reset baseline is 0.30875 V, which is what the stability bench
finds at this corner.

An earlier run of the plain settle deck gave 11.69 LSB at fast_hot_low. That
figure came from a false start, not from the CSA.
Newton's first try does not find this deck's operating point at any of the
eight corners. At six of them (all but fast_hot and fast_slow_caps) gmin
stepping fails too, and source stepping then finds the point. Where ngspice
names a node, it lies inside one of the CSA's rhigh gate filters (ibias to
nbf at fast_hot_low, icr to icd at slow_cold). With the core's rhigh
replaced by linear resistors of the same value, a scratch copy converges by
dynamic gmin stepping at fast_hot_low, so the kit's rhigh model takes part
in the failure. In the earlier run source stepping failed as well, so
ngspice fell back to its transient operating point, a 10 us transient from
zero. The gate filters of the folding and load sources take tens of
microseconds to settle (1.6 Mohm against the 4.5 pF filter capacitor and the
source's own gate at bcs), so that transient leaves them short of their DC
levels, and the bench's 644 ns can't pull them in. A transient operating
point forced on the present deck (``optran 0 0 0 10n 10u 0``) gives the same
kind of state: pbf at 0.78 V and nbf at 0.11 V against 0.564 V and 0.203 V,
a baseline of 0.159 V, and 765 LSB. A 100 us transient (``optran 0 0 0 10n
100u 0``) comes within 0.3 mV of the DC baseline. The failure of source
stepping did not come back, neither on the present deck nor on spice/ and
the layout scripts of 5b4cb42, where dynamic gmin stepping converges.

So that no such start reaches the table again, ``make crossings`` runs
settle from a copy of bench/settle.sp that turns the transient operating
point off (``optran 1 1 1 0 1u 0``). Newton, gmin and source stepping run as
before, and the figures equal those of the plain deck to every printed
digit. An operating point that they can't find now voids the run. CI's deck
is unchanged, and none of its four corners falls back to the transient
operating point.

The channel at slow_fast_caps converts 4 pC to code 951, 72 codes from full
scale, and keeps the channel, channel_order and channel_memory rows.
``--corner`` also put channel_typical at this corner, where it reads 10.94 %
against its 2 %. That row holds at typical only, because only typical has
the drawn capacitor values, so this is no miss of the channel. The
comparator bench's offset is 7.2 mV at slow_fast_caps and -31.0 mV at
fast_slow_caps, the latter close to the edge of the bench's search (plus or
minus 32 mV). The kickback capacitor is sized in the converter, where the
kickback also returns through the plates and the references, so the bench's
offset is larger than the converter's. The channel's trim took it up at
slow_fast_caps, where the pedestal landed on 33.

Inject at the crossings
-----------------------

The inject row binds at every corner that the specification's ranges
allow. ``make inject-crossings`` runs the inject bench at the nine crossings
of 1.08 and 1.32 V, 0 and 85 C and tt, ss and ff transistors that the
locked corners leave out (bench/inject_crossings.toml; ss with the wcs
passives, ff with bcs)::

  signoff sim bench/inject_crossings.toml inject --samples 0 --corner CROSSINGS -j 3

The run was made on 2026-12-24 from 02:29 to 02:52 UTC on a copy of the
tree of fce3d2f, beside other simulations. The codes are the trim code,
then the zero and half-scale codes at the trimmed start level and half an
LSB lower.

=================  =====================  =========
Corner             Codes                  error_lsb
=================  =====================  =========
typical_low_cold   73; 32, 445; 32, 444   -1.62
typical_low_hot    67; 32, 444; 32, 444   -1.62
typical_high_cold  67; 32, 447; 32, 446   +1.38
typical_high_hot   63; 31, 446; 31, 445   +1.38
slow_high_cold     52; 32, 447; 32, 446   +1.38
slow_high_hot      50; 32, 446; 31, 446   +1.38
fast_low_cold      86; 32, 445; 32, 444   -1.62
fast_low_hot       77; 33, 444; 32, 444   -2.62
fast_high_cold     85; 32, 446; 31, 445   +0.38
=================  =====================  =========

The row holds at every crossing, but at fast_low_hot with only 0.38 LSB of
margin, where the trim left the pedestal on code 33 and the half-scale code
came out at 444. On the comparator of 3a5bd35 (384/0.13 um pair, 64 um tail)
the same crossings gave -1.62 to -0.62 LSB. Which part of the channel
moves these codes by one was not traced.

Pedestal drift
--------------

The tester trims vpre once (doc/tester_procedure.rst), and the chip then
warms up or cools down with that vpre kept. bench/drift.sp converts 0 pC
cycles with vpre fixed at a value that it takes from the parameter
vpre_fixed, without bench/trim.inc, and prints the codes of cycles 0 and 1
(code_1, code_2), the sampled CSA output of each (sample_1_v, sample_2_v) and
the second code as pedestal_code. ``make drift`` first runs the channel bench
at typical, which trims vpre and prints vpre_v, and then runs the drift bench
with that vpre::

  signoff sim signoff/puma.toml channel --samples 0 --corner typical --out build/outside_drift/trim
  signoff sim bench/drift.toml drift --samples 0 --corner CORNER --at vpre_fixed=VPRE [--at temp=T] --out build/outside_drift/RUN

The trim of these runs came from the channel bench at typical (folder
build/outside_trim). Its trim code was 87 from a first guess of 0.3181 V
(Vbase 0.4086 V), and it set vpre_v to 0.38460 V. That run was stopped after
the trim, at 23 CPU-minutes, to free its core for the runs below, so it gave
no gain or pedestal figure.

All runs below use vpre_fixed = 0.38459549871 V. Cycles 0 and 1 gave the
same code in every run, and their samples agree to 0.1 mV. The table gives
cycle 1.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 32

   * - Run (build/outside_drift/)
     - Corner
     - Temperature
     - Pedestal code
     - Sampled 0 pC level (V)
   * - typical-temp-27
     - typical
     - 27 C
     - 33
     - 0.25537
   * - typical-temp-0
     - typical
     - 0 C
     - 68
     - 0.27434
   * - typical-temp-85
     - typical
     - 85 C
     - 0 (clipped)
     - 0.21127
   * - slow_cold
     - slow_cold
     - 0 C
     - 159
     - 0.32781
   * - slow_hot
     - slow_hot
     - 85 C
     - 50
     - 0.26928

The pedestal falls as the chip warms. Because the code clips at 0 by 85 C,
we take the coefficient from the sampled level, which falls by 63.1 mV from
0 C to 85 C at typical. That is -0.742 mV per degree, or -1.38 codes per
degree at 0.537 mV a code. The codes agree where neither clips: the
pedestal falls from 68 at 0 C to 33 at 27 C, 1.30 codes per degree, and the
level falls a little faster above 27 C (0.760 mV per degree) than below it
(0.703 mV per degree). The pedestal therefore moves by 8 codes (a quarter of
its 32-code distance from code 0) after 5.8 degrees, which is the re-trim
interval, and a pedestal trimmed to 32 at 27 C reaches code 0 near 50 C.

The slow corners show what a trim at typical does for a chip from another
lot. With the typical vpre the pedestal sits at 159 at slow_cold and at 50 at
slow_hot. Between them the level falls by 58.5 mV over 85 degrees, which is
-1.28 codes per degree, close to the typical figure. Such a chip is trimmed
at its own process anyway, so these runs bound the range that the trim must
cover rather than the drift.

Package on the references
-------------------------

In the ASIC the references come from its own buffer, which the benches model
as ideal sources behind 10 ohm (bench/sources.inc). A test chip with bonded
references sees the package instead: 0.5 ohm and 2 nH in series and 1 pF at
the pin. bench/sources.inc selects that network for vrefp, vrefn and vcm when
a deck sets ``.param ref_package=1``, adds the test chip's own network
beside the macro (below) with ``ref_package=2``, and keeps the 10 ohm lines
by default. signoff only takes a parameter through ``--at`` when the deck
uses it in braces, and ``.if`` can't, so ``make package`` writes a copy of
bench/adc.sp for each setup (buffer, package and testchip), and a copy of
bench/adc.toml for each. bench/adc.toml adds the adc bench to
signoff/puma.toml, which no longer runs it in CI because the linearity
bench converts its six inputs in its own converter run. The runs below were
made when the adc bench, with a 16 pF load on its input, was still part of
signoff/puma.toml. Every copy also saves vrefp, vrefn and vcm at
the die, the DAC's vrp and vrn behind its resistors, the top plate, the
strobe and the gate of the top-plate switch. They write them to refs.dat
beside adc.dat before ``linearize``, so that ringing between the 0.1 ns
points stays visible::

  signoff sim build/outside_package/SETUP.toml adc --samples 0 --corner slow_cold,fast_hot -j 2 --out build/outside_package/SETUP

The buffer and package runs were made on 2026-12-22 at commit 95e1820 from
21:47 to 22:01 UTC (28 CPU-minutes of analysis), the testchip runs on the
tree of commit f7b9a67 from 23:29 to 23:37 UTC (7.5 CPU-minutes), all on
the macro's spice/ of ed6f2dd. The expected codes are 255, 256, 511, 512, 767
and 768. The adc row fails in every run (code_errors 6, from the
comparator's offset), so the table compares code with code.

=========  ============================  ============================  ============================
Corner     10 ohm (buffer)               Package (package)             Package and network (testchip)
=========  ============================  ============================  ============================
slow_cold  269, 269, 525, 525, 781, 781  293, 294, 549, 550, 806, 806  270, 270, 526, 526, 782, 782
fast_hot   282, 283, 538, 538, 794, 795  346, 346, 601, 602, 858, 858  279, 280, 535, 536, 792, 792
=========  ============================  ============================  ============================

The bare package moves every code by +24 to +25 at slow_cold and +63 to +64
at fast_hot. With the test chip's network the codes sit within +1
(slow_cold) and -3 to -2 (fast_hot) of the buffer's, a shift common to all
six codes, which the channel's pedestal trim absorbs.

It is vcm that moves. At fast_hot through the package, vcm at the die fell
by 73 to 87 mV 0.2 ns after each strobe and rang by up to 109 mV, and before
the later strobes of a conversion it was still 14 to 17 mV low. The
references and vrp and vrn moved by 8 mV at most. With the 10 ohm source the
same strobes pulled vcm down by 39 mV for a moment and by 3 to 5 mV 0.2 ns
later. Each strobe draws 0.15 to 0.27 pC from vcm in its first 0.5 ns, and
0.34 to 0.45 pC in all (slow_cold to fast_hot), into the gates of the
comparator's input pair. Its kickback compensation assumes that vcm is held
by its source. The 22 pF on vrefp and vrefn took the fast_hot shift only
from 66 to 68 codes (the run before ed6f2dd) to 63 to 64.

Off-chip capacitance can't fix this. The package model already puts an ideal
source 0.5 ohm behind the 2 nH, which no capacitor on the board improves on,
and that moved every code by 24 to 64. Over the 0.3 to 1 ns of a strobe's
kick the 2 nH alone is 6 to 13 ohm, so the charge must come from the die.

Sizing
~~~~~~

We sized the decoupling with short runs of the same decks, stopped at 450 ns
after the first code (cycle 1, input 0.25 LSB below the edge of code 256).
They had ideal resistors, and 70 um by 70 um cap_cmim units (7.4 pF each at
typical) at the bench's vcm node, and for the references a copy of the
netlist. Each took 1 to 2.5 CPU-minutes. The first code moved as below (an
empty cell was not run). The damper is a further 8 ohm and 14.7 pF in series
from vrp and from vrn to ground.

==============  ====================  ===========================  ==========================
vcm             vrp and vrn resistor  slow_cold (10 ohm, package)  fast_hot (10 ohm, package)
==============  ====================  ===========================  ==========================
nothing         2.0 ohm                                            282, 346
22 pF, 10 ohm   2.0 ohm                                            279, 288
44 pF, 5 ohm    2.0 ohm                                            279, 282
89 pF, 2.5 ohm  2.0 ohm                                            279, 282
44 pF, 5 ohm    10 ohm                                             279, 282
44 pF, 2 ohm    10 ohm                                             277, 276
59 pF, 2 ohm    10 ohm                268, 271                     278, 278
59 pF, 2 ohm    4 ohm                 268, 271
59 pF, 2 ohm    2.0 ohm and damper    268, 271
89 pF, 2.5 ohm  10 ohm                269, 271                     280, 281
89 pF, 1 ohm    10 ohm                268, 271
118 pF, 1 ohm   10 ohm                269, 270                     279, 279
178 pF, 1 ohm   10 ohm                269, 270
10 nF, 0.5 ohm  10 ohm                270, 271                     282, 283
==============  ====================  ===========================  ==========================

Two things are needed. The 2.0 ohm (the kit's value for the rsil of
ed6f2dd, whose comment said 1.6 ohm) in front of the 22 pF on each reference
lets the 2 nH ring against it with a Q near 4. A bit trial's ringing still
showed a few mV at its strobe, worth 3 codes at fast_hot even with 89 pF on
vcm, and a resistor near sqrt(2 nH / 22 pF) = 9.5 ohm damps it. On vcm,
60 to 90 pF still left 2 to 3 codes at slow_cold, where the kick is slower
and the bond supplies more of it than the 10 ohm source does, and 118 pF
left one. An ideal 10 nF on vcm also leaves one code at both corners, so
the last code comes from elsewhere (the top plate's sample of vcm and the
references), and more MIM on vcm would not remove it.

The network is the test chip's, and sits beside the macro: 118 pF of
cap_cmim on vcm (16 units of 70 um by 70 um, 78,400 um2, 106 to 130 pF over
the corners) behind a 1.0 ohm rsil (16 um by 1 um), and a 10 ohm rsil (3 um
by 3 um) in series with each reference pin, ahead of the 22 pF and 2.0 ohm
inside puma_dac. vcm reaches the comparator at the pin, not behind the
1 ohm, so that resistor must stay small. The -3 to -2 codes at fast_hot are
those of a firmly held vcm. The same parts inside puma_dac (the 10 ohm in
place of its 2.0 ohm) moved the 10 ohm runs' codes by as much, and left
the package runs within +2 and -1 codes of them.

That trial inside the macro also showed why the network stays outside it.
inject, adc and enc, run with and without it::

  signoff sim signoff/puma.toml inject adc --samples 0 --corner typical,fast_hot -j 2 --out build/ci_with2/inject_adc
  signoff sim signoff/puma.toml enc --samples 0 --corner typical,slow_cold,slow_hot,fast_hot -j 2 --out build/ci_with2/enc

gave these figures (the runs without it used the same commands on an export
of commit 95e1820):

======  =========  ============================  ============================
Bench   Corner     Without                       With the network in puma_dac
======  =========  ============================  ============================
inject  typical    85, 497, -1.62 LSB            85, 496, -2.62 LSB
inject  fast_hot   96, 507, -2.62 LSB            94, 505, -2.62 LSB
adc     typical    276, 277, 532, 532, 788, 789  275, 275, 531, 531, 787, 788
adc     fast_hot   282, 283, 538, 538, 794, 795  280, 280, 535, 536, 792, 793
enc     typical    3474.6 e                      3478.0 e
enc     slow_cold  3209.5 e                      3211.0 e
enc     slow_hot   3920.0 e                      3922.3 e
enc     fast_hot   3995.4 e                      3999.97 e
======  =========  ============================  ============================

enc at fast_hot keeps only 0.03 e of its 4000 e with vcm held by its own
MIM, because the comparator then decides sooner (0.328 ns against 0.334 ns
in its window bench) and its share rose from 1901 to 1917 e. In the ASIC the
buffer holds vcm for every channel, so the macro keeps its 10 ohm interface
and a bonded test chip carries the network. A first trial had a 9.7 ohm
rsil (2 um by 1.5 um) in puma_dac. enc's operating point at slow_cold then
failed (gmin and source stepping), and ngspice went on from a transient
operating point with the CSA input at 0.019 V and reported 3281 e. The enc
bench does not reject such a start (signoff/pending, op_fallback).

With the present macro
~~~~~~~~~~~~~~~~~~~~~~

``make package`` ran again on 2026-12-24 from 02:52 to 03:08 UTC on a copy
of the tree of fce3d2f, beside other simulations. Its puma_dac carries
104 pF on vcm and 66 pF on each reference, and its comparator the 768/0.13
um pair. The expected codes are again 255, 256, 511, 512, 767 and 768:

=========  ============================  ============================  ============================
Corner     10 ohm (buffer)               Package (package)             Package and network (testchip)
=========  ============================  ============================  ============================
slow_cold  254, 254, 510, 511, 767, 767  255, 255, 514, 515, 771, 771  258, 258, 514, 515, 771, 771
fast_hot   264, 265, 521, 522, 779, 779  267, 268, 524, 524, 781, 782  270, 270, 527, 528, 784, 785
=========  ============================  ============================  ============================

The bare package moves the codes by +2 to +3 at fast_hot, but at slow_cold
by +1 near code 256 and by +4 at the other four inputs, so 3 codes of its
shift depend on the code. The test chip's network moves every code by +4
(slow_cold) and +5 to +6 (fast_hot), a shift common to all codes that the
pedestal trim absorbs. On the comparator of 3a5bd35, which drew half the
charge from vcm at each strobe, the bare package moved the codes by +1 to
+2 and the network by +1 to +3. Each strobe of the present comparator draws
0.67 pC (slow_cold) to 0.89 pC (fast_hot) from vcm into the gates of its
input pair, against 0.34 to 0.45 pC before. These are the peaks of the
integrated current of an ideal 0.55 V source on inp in a transient of the
comparator alone, at an input 0.2 mV from balance (a scratch deck outside
CI, not committed). A bonded test chip therefore keeps the network.

Routed logic delays
-------------------

The d_cosim bridges of the benches put every control of the logic out 0.45
ns after its clock edge at the clk pin and take cmp 0.5 ns before the edge.
The routed logic of the flow, timed at the kit's slow Liberty with the 5 %
derate, puts its latest control (csa_rst) out 1.003 ns after the clk pin and
needs cmp about 0.75 ns before the edge, because its SDC counts the 0.45 ns
from the registers' clock arrival (doc/design_review.rst, G2 and G3). The
strobe leaves 0.47 ns after clk falls, where the bridges put it too.
``make routed-delays`` writes a copy of spice/puma_logic_cosim.spice with
every control but the strobe delayed to 1.003 ns and cmp taken 0.75 ns
early (tools/routed_delays.py), and runs channel, adc and inject on it at
slow_cold and slow_hot, the corners where the comparator loop is shortest.

The run was made on 2026-12-22 at 17:43 UTC, at commit 7c03117 with
spice/ unchanged since 5d8426b, and took 26 CPU-minutes. Every code equals
that of the CI run at 5d8426b:

=========  ===============================  ============================
Corner     channel codes (trim, 4, 0, 2,    adc codes (inputs at 256,
           6, 0 pC)                         512, 768, 0.25 LSB either
                                            side)
=========  ===============================  ============================
slow_cold  76, 783, 33, 407, 1023, 33       269, 269, 525, 525, 781, 781
slow_hot   76, 781, 33, 406, 1023, 33       268, 268, 524, 524, 780, 780
=========  ===============================  ============================

gain_error_pct (-9.3628 % and -9.6045 %) is unchanged, and memory_lsb moved
from 0.0815 to 0.0805 LSB at slow_hot.

inject was added to the target and the whole target run again on
2026-12-22 from 21:47 to 22:05 UTC, with the Makefile of commit cda5ac5 and
spice/ unchanged since ed6f2dd, followed by inject without the delays at the
same corners::

  make routed-delays
  signoff sim signoff/puma.toml inject --samples 0 --corner slow_cold,slow_hot -j 2 --out build/outside_routed/plain_inject

The target took 35 CPU-minutes (tools/cpu_time.py: channel 18.8, inject 9.0
and adc 7.4 core-minutes of analysis), the plain inject 7 CPU-minutes.
channel and adc gave the codes, gain_error_pct and memory_lsb above once
more. inject gave the same codes and error with and without the delays, and
its sampled CSA outputs agree to 0.01 mV. At slow_cold the delayed run's
valid rises 0.6 ns later than the plain run's, so the delayed bridges were
in place.

=========  =========================  =========
Corner     inject codes (0 pC, 2 pC)  error_lsb
=========  =========================  =========
slow_cold  76, 489                    -0.6178
slow_hot   76, 488                    -1.6178
=========  =========================  =========

Gate-level simulation
~~~~~~~~~~~~~~~~~~~~~

``make gate-level`` simulates the flow's final netlist (build/flow, made by
``bash flow/run.sh`` when it is missing) in Icarus with SDF that OpenSTA
writes from the routed database, the kit's Liberty and the scaled SPEF of
each corner (flow/corner_sta.tcl, before it sets the derate). The slow run takes the slow Liberty,
slow.spef and the SDF's maximum delays, the fast run the fast Liberty,
fast.spef and the minimum delays. The SDF carries no derate.

The testbench (tests/logic/tb_puma_gates.sv) runs clk at 9.625 ns and
compares every output 2 ns after each edge at the clk pin with the tick
table of tests/logic/tick_reference.svh. It releases rst_n, and moves sync
and test, 1 ns, 2.406 ns, 3 ns, 4.8125 ns (on the falling edge) and 7 ns
after a rising edge. For each of these five offsets it converts five
inputs, with a fixed comparator pattern, test mode, syncs in ticks 31, 5 and
14, and a reset in tick 6. cmp reaches the logic 7.8 ns after the rising
edge. The same testbench runs the RTL at zero delay first.

A glitch is counted for any pulse shorter than 1 ns on csa_rst, dac_trk or
cmp_strobe, for any output that changes more often in a half period than
the table, and for any pulse shorter than 1 ns that a gate passing clk to
these three ports makes at zero delay from its own input pins. That last
count is needed because path delays in Icarus are inertial, so a pulse
narrower than the gate's delay never reaches the port. For each of these
gates the testbench also gives the smallest time from a change at its clock
input to a change at a data input, the margin that flow/corner_sta.tcl
holds to 0.1 ns with the 5 % derate.

Icarus 13 does not take the kit's cell models as they are. It stops on the
``ifnone`` paths ("sorry: ifnone with an edge-sensitive path is not
supported"), so tools/gate_level.py writes a copy in which each
combinational cell has one plain path for each input and output, the delay
of which the SDF's plain IOPATH sets. Icarus also skips COND entries and
TIMINGCHECK blocks, and it cannot place the INTERCONNECT delay of a wire
from a flop that drives both a bit of code or dac_bit and a gate (vvp:
"Could not insert intermodpath"). The script removes these from the SDF (26
wires of at most 2.1 ps), after checking that every COND path has a plain
IOPATH beside it, and the target fails on any SDF or VPI message from vvp,
on a missing file, and on a run whose outputs show no delay. Icarus checks
no setup or hold time, so those stay with the STA (flow_setup, flow_hold).

The run was made on 2026-12-22 at 22:15 UTC, at commit cda5ac5 on the
netlist of ``bash flow/run.sh`` at 95e1820 (rtl/ and flow/ as in
cda5ac5, the flow's slack as in CI), and took 3 CPU-seconds, after 81 for
the flow. The RTL and both corners converted 301, 407, 1023, 512 and 0 at
each offset, with no glitch and no mismatch:

============================  ===  =========  =========
Figure                        RTL  slow       fast
============================  ===  =========  =========
glitches                      0    0          0
mismatches                    0    0          0
latest csa_rst after the pin  0    0.910 ns   0.364 ns
latest dac_trk after the pin  0    0.911 ns   0.365 ns
latest strobe after the pin   0    0.447 ns   0.181 ns
margin, csa_rst (a21oi)            0.522 ns   0.202 ns
margin, dac_trk (nand2)            0.401 ns   0.151 ns
margin, dac_trk (nand2b)           0.511 ns   0.200 ns
margin, cmp_strobe (nor2b)         0.500 ns   0.190 ns
============================  ===  =========  =========

The smallest margin, 0.151 ns at dac_trk's output gate at fast, is the STA's
0.123 ns (0.023 ns of hold slack on top of the 0.1 ns) without the derate.
The check catches a late clock at a gate. With the clock input of
csa_rst's gate delayed to 0.56 ns in a copy of the slow SDF, the gate's
inputs made a 37 ps pulse in every cycle, which the port never showed, and
the run counted 30 glitches.

Noise by device
---------------

``make noise-table`` runs the enc bench on the schematic of every block, with
each transistor and resistor of puma_csa_core and puma_injector listed
(tools/noise_table.py writes the lists into a copy of bench/enc.sp and
checks that no device of the two schematics is left out). It was run on
2026-12-23 between 05:07 and 05:14 UTC at commit 501c233, the four corners one
after another, with this command for each::

  signoff sim build/noise_table/puma.toml enc --schematic --samples 0 --corner CORNER --out build/noise_table/CORNER

The table is in the README (Noise by device). signoff sim shortens its line
of figures for a bench that prints many, so the table is read from each
run's log. Every log holds OSDI warnings, at the start of the first analysis,
that the core's rhigh and rppd resistors exceed vmax, as the logs of the enc
runs on the extracted core do.
