Architecture
============

puma-charge is one readout channel for a calorimeter front end on IHP SG13G2.
A charge-sensitive amplifier (CSA) integrates the pad charge on a MIM feedback
capacitor, a bottom-plate sampled binary MIM DAC holds its output, and a
StrongARM comparator with SystemVerilog SAR logic turns it into a 10-bit code.
A precharger moves the CSA output to the bottom of its high-gain range before
each pulse, and in test mode the same injector delivers a known charge.

Levels and conventions
----------------------

=========================  ==========================================================
Quantity                   Value
=========================  ==========================================================
Supply vdda, vddd          1.2 V (1.08 to 1.32 V), common ground vss
Cycle                      308 ns, 32 ticks of clk (9.625 ns), reset in ticks 0 to 15
CF                         9 pF, two cap_cmim of 4.5 pF
Cinj                       4 pF
CSA output load            20 pF of cap_cmim plus the DAC
ADC window                 vrefn 0.25 V to vrefp 0.80 V, 1 LSB = 0.537 mV
vcm                        0.55 V through 10 ohm, comparator reference and top-plate level
Start level                vrefn + 32 LSB = 0.267 V (pedestal code 32)
vpre trim                  vpre = (Vbase - Vstart) * CF / Cinj
=========================  ==========================================================

The pad draws the signal charge out of the CSA input, so the output rises by
Q / CF. The precharger plate steps from vss (or vtest in test mode) to vpre
after the reset switch opens, which pushes Cinj * vpre into the input and moves
the output down to the start level.

Block ports
-----------

Every control input is a logic level (0 or vddd) and every block holds the
transistor drivers of its own switches, with the break-before-make gaps that
its switches need. A control at 1 closes the switch that it names.

===============  ==========================================================================
Block            Ports (in order)
===============  ==========================================================================
puma_csa         in out ibias rst vdda vddd vss
puma_csa_core    in out ibias rst vdda vddd vss (puma_csa without its load)
puma_injector    in vpre vtest pre tst vddd vss
puma_sample      a b trk vddd vss
puma_dac         bus top vrefp vrefn vcm trk park topsw d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vddd vss
puma_comparator  inp inn strobe q vdda vddd vss
puma_logic       clk rst_n sync test cmp csa_rst inj_pre inj_test dac_trk dac_top dac_park
                 cmp_strobe d9 .. d0 code9 .. code0 valid vddd vss
puma_channel     in vpre vtest vrefp vrefn vcm ibias clk rst_n sync test
                 code9 .. code0 valid vdda vddd vss
===============  ==========================================================================

=============  ===============================================================
Control        Function when 1
=============  ===============================================================
rst            CSA reset switch closed across CF
pre            injector plate at vpre
tst            injector plate at vtest (when pre is 0); plate at vss when both are 0
trk            sampling gate closed, and every DAC bottom plate on the bus
park           DAC bus tied to vrefn
topsw          DAC top plate tied to vcm
d9 .. d0       bottom plate of that bit at vrefp while trk is 0 (else vrefn)
strobe         comparator evaluates; q is held by the set-reset latch while strobe is 0
q              v(inp) was above v(inn) at the last evaluation
=============  ===============================================================

In the channel the comparator sees inp = vcm and inn = top, so q = 1 keeps the
bit under trial.

Timing
------

The logic counts ticks 0 to 31 on the rising edge of clk.

==================  ==========================================================
Edge                Action
==================  ==========================================================
tick 0 rising       dac_top opens (the sample instant)
tick 0 falling      dac_trk opens, csa_rst closes, inj_pre falls
ticks 1 to 10       trial bit set on the rising edge, comparator strobed while
                    clk is low, decision taken on the next rising edge
tick 11 rising      decision 10 taken, code and valid out; plates and bus park
                    at vrefn (dac_park), top plate closes to vcm
tick 12 rising      dac_park opens, dac_trk closes (plates join the bus and the
                    gate closes)
tick 16 rising      csa_rst opens
tick 16 falling     inj_pre rises (the plate steps to vpre)
==================  ==========================================================

The detector pulse arrives 4 ns after tick 16 and is sampled 150 ns later.

A sync taken in tick 31 leaves the cycle and valid alone, because the next tick
is 0 anyway. A sync taken in ticks 1 to 10 restarts the conversion of the held
sample. Any other sync, and the release of rst_n, clears valid for the next
code. rst_n has no synchroniser, so that the first rising edge after its
release is tick 0, and it must be released clear of the rising clk edge.

Blocks as built
---------------

CSA
  The input device is 600/0.13 um with a cascode of its own, and both output
  cascodes are gain-boosted, because a plain folded cascode gives only 45 to
  58 dB at 1.08 V. The open-loop gain stays above 70 dB from 0.21 to 0.83 V at
  typical and from 0.19 to 0.71 V at slow_cold. The reset path is a 60/0.3 um
  NMOS switch in series with an rppd resistor, 1.7 to 2.1 kOhm over the
  corners, which keeps the reset loop's phase margin above 60 degrees. Every
  bias node is RC-filtered with rhigh and cap_cmim to keep the mirrors' noise
  out. The baseline runs from 0.31 V (fast_hot) to 0.48 V (slow_cold). The
  input device runs near weak inversion (gm/Id of 24 at slow_cold), because
  its gm divides the noise of the folding and load sources as well as its
  own. The 20 pF output load lowers the amplification and reset noise. It
  is the largest load at which the CSA recovers from a 6 pC overload within
  the reset phase at fast_hot (0 pC after 6 pC samples 0.47 LSB from 0 pC
  after 4 pC, against 1.7 LSB at 24 pF), and the reset loop keeps 63
  degrees there. The core (amplifier, bias, CF and reset) is
  puma_csa_core, and puma_csa adds the load.

Injector
  Transmission gates connect the plate to vpre and vtest (under 500 ohm from
  0 to 1 V at slow_cold) and an NMOS to vss. NOR gating with RC delays gives a
  break-before-make gap of 1.7 ns at fast_hot and about 5 ns at slow_cold.

Sampling gate
  A 125/0.35 um NMOS and a 250/0.15 um PMOS, with the MSB bus switch under
  170 ohm over the swing at slow_cold. The gate opens at once when trk falls
  and closes about 3 ns after trk rises, once the DAC's park switch has let go
  of the bus.

DAC
  Every one of the 1024 units is its own 2 by 2 um cap_cmim, so each draws its
  own mismatch, and the array is built in pairs without m. The bit switches
  are scaled by weight (MSB: 192 um PMOS to vrefp, 96 um NMOS to vrefn). Each
  side turns off at once and on after a long-channel delay, which gives at
  least 1.1 ns of break-before-make at fast_hot. The references pass an rsil
  damping resistor of about 2.0 ohm and 66 pF of MIM decoupling inside the
  block, which keeps the comparator's kickback, returning through the plates,
  from moving the references with the code. vcm carries 104 pF of MIM at the
  pin, since the comparator decides against it and its noise at each
  decision reaches that input alone. The vrefn switches are twice the width
  that settling needs, which lowers both their noise on the top plate during
  the decisions and the code-dependent error of the kickback's return at
  low codes. With the vrefn switches at half that width and 22 pF on each
  reference, a trial settled to within 0.03 LSB at the strobe at slow_cold.

Comparator
  A StrongARM with 768/0.13 um inputs, a 48 um tail switch and 2 pF
  integration capacitors, a reset tail, and a capacitor from the strobe that
  cancels most of the kickback onto the floating top plate. Its input noise
  power goes as 1 / (gm/Id C dV), with C and dV the integrating nodes'
  capacitance and swing, so the pair is made to integrate at a low current
  density. The short inputs have a higher threshold, the wide pair spreads
  the current, and the narrow tail holds it down at the fast corners, where
  the pair's low threshold leaves it the most overdrive. The input noise is 16 to 26 uV
  over the corners (enc bench). The strobe's capacitor is sized in the
  converter, where the kickback returns through the plates and the
  references, and leaves the codes -5.5 to +13 LSB off over the corners,
  which the pedestal trim absorbs. The comparator resolves 0.25 LSB in 3.4
  ns at slow_cold.

Logic
  160 kit cells (37 flip-flops). At ss, 1.08 V and 85 C the cells put out
  their controls at most 0.45 ns after a clock edge and need cmp 0.5 ns before
  the rising edge. The d_cosim benches carry these worst delays at every
  corner, the strobe included, so the comparator is strobed about 5.3 ns
  into a tick. It takes 3.42 ns at slow_cold (comparator bench), which leaves
  about 0.44 ns before the setup time. The comparator bench prints the
  decision time at every corner.

  The stock flow (flow/run.sh) places and routes the logic and times it at
  the kit's slow (1.08 V, 125 C) and fast Liberty with a 5 % derate. Its SDC
  counts the 0.45 ns from the registers' mean clock arrival, about 0.5 ns
  after the clk pin at slow, while the benches' bridges count it from the
  pin, so the routed logic is up to 0.55 ns later at its pins than the
  benches assume (doc/design_review.rst, G2). csa_rst and dac_trk take their
  falling-edge change straight from clk (csa_rst = reset_rise & (reset_fall
  | ~clk), dac_trk = track_rise | (track_fall & clk)), because a
  falling-edge flop behind the clock inverter is too late for the budget.
  The gates stay free of glitches while the rising-edge flops change at
  least 0.1 ns after clk reaches them, which the flow's STA checks at both
  corners.

Noise budget
------------

The enc bench estimates the channel's noise from .noise runs at the reset and
amplification operating points and at the comparator's integration operating
point (ngspice has no periodic noise analysis). Both phases pass a first-order
high-pass at 1/(2 pi 150 ns), which stands for the noise that the reset level
and the sample 150 ns later share, and the part of the reset switch's slow
noise that it removes is added back as CF^2 kT R / 150 ns. The comparator acts
at the decisions, so its input noise is referred to the sampled voltage
through the top plate's attenuation (0.78 to 0.82) and to the input through
CF. At the decisions its input pair sees what the channel's comparator sees:
vcm behind its 10 ohm source on one input, and on the other the open top
plate of the DAC at the pedestal code, which carries the noise of the DAC's
switches and of vrefp and vrefn behind 10 ohm each. The floating plate is
held for that run through a noiseless resistor that gives the 101 ns from
the sample to the last decision. The shares at the two worst corners, from
the CI run of the README (commit 40f7439):

==============================================  =========  =========
Share (e rms)                                   slow_hot   fast_hot
==============================================  =========  =========
Charge frozen at reset release                  2143       2307
Amplification, sampled on the DAC               2721       2612
Reset switch's slow noise                       509        374
Comparator and DAC switches at the decisions    1565       1691
vcm, vrefp and vrefn at the decisions           540        554
Total (limit 4000)                              3872       3931
==============================================  =========  =========

The budget holds at every corner, with 69 e to spare at fast_hot. The
CSA's three shares come to about 3500 e at both corners, which leaves the
comparator and the pins at the decisions about 1900 e together. They take
1780 e at fast_hot.

Figures moved from the plan
---------------------------

=====================  ============  ==========  ==============================================
Figure                 Plan          Now         Reason
=====================  ============  ==========  ==============================================
CSA and bias power     1.66 mW       1.89 mW     gain boosters and filtered references
Comparator power       0.10 mW       0.319 mW    noise needs 2 pF and a wide input pair
Noise at a decision    30 uV         17-28 uV    .noise estimate in the enc bench, pins and DAC switches included
CSA output load        16 pF         20 pF       channel noise with the comparator counted
Input device           (not set)     600/0.13    gm for the noise of all three sources
Reference decoupling   (not set)     66 pF       kickback's return and the references' noise
vcm decoupling         (not set)     104 pF      vcm's noise at the decisions
=====================  ============  ==========  ==============================================
