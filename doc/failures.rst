Design failures
===============

Each failed attempt at a limit, with its cause and the fix that followed.
Figures name the bench and corner that gave them.

CSA
---

Open-loop gain at 1.08 V
  A plain folded cascode gave 45 to 58 dB at 1.08 V (target 70 dB over the
  output range), because the NMOS intrinsic gain is about 20 at low Vds and the
  folding source ran in triode. Both cascodes are now gain-boosted and the input
  device has a cascode of its own.

Top booster tail in triode
  A PMOS-pair booster after NMOS followers lost its tail current at slow_cold,
  where the pair needed 0.65 to 0.73 V of Vsg. An NMOS pair at the fold-node
  level with a follower down to the cascode gate replaced it.

ENC of 10,000 to 12,700 e at typical
  Booster and reference noise reached the output through the folding source's
  output conductance, and a 544 kOhm, 2 pF gate filter added noise of its own
  (limit 4000 e). The references are now filtered with rhigh of about 2 MOhm
  and 2 to 5 pF, the level-shift resistor is gone, and the folding source
  stays in saturation. The enc bench gives 3170 to 3830 e over the corners.

Reset phase margin at fast_hot
  A slow booster pole-zero doublet at 35 to 60 MHz left 51 to 55 degrees in
  reset at fast_hot (limit 60). The faster NMOS-pair booster gives 64 degrees.

Reset switch too slow
  A 20/0.13 um reset switch made a 2.7 kOhm path at slow_cold, a 27 ns time
  constant with CF. A 60/0.3 um switch in series with a 13.6 um rppd brings it
  to 21 ns at most.

Dummy switch on the input
  A dummy switch against the reset switch's charge injection leaked through
  its gate into the input and drifted the output by 0.37 mV at fast_hot
  (settle 0.69 LSB, limit 0.5). It was removed.

Overload recovery
  After 6 pC the reset first drives about 0.4 mA into the input, more than the
  output branch can slew, and the output is still ringing at tick 16. A memory
  test (0 pC after 6 pC against 0 pC after 4 pC) gave 0.12 LSB at slow_cold,
  0.45 LSB at slow_hot and 1.4 to 1.7 LSB at fast_hot (limit 0.5). A slow
  switch turn-on and a clamp on the fold node did not help and were removed,
  and a lower reset resistance helped slow_hot but made fast_hot worse.

Settle at fast_hot_low from a transient operating point
  The first make crossings run gave 11.69 LSB in the settle bench at
  fast_hot_low, with the CSA output at 0.079 V for 4 pC. Gmin and source
  stepping had failed, and ngspice went on from its 10 us transient
  operating point, which leaves the CSA's rhigh gate filters short of their
  DC levels. From a converged operating point the corner gives 0.166 LSB.
  make crossings now runs settle with the transient operating point turned
  off (optran 1 1 1 0 1u 0), so a failed operating point voids the run.

Test injection with a slow reset driver
  One inject run at typical gave -4.6 LSB (limit 3). It caught a trial of the
  reset switch driver with a 0.3/6 um pull-up, whose gate had reached only
  1.155 V by tick 16 in the second cycle against 1.201 V in the first, so the
  charge left at reset release differed by about 9 fC between the zero and
  the half-scale cycle. With the fast driver (2/0.13 um) the same bench gives
  -1.6 LSB.

ENC bench probing the bus
  A first enc bench took the DAC charge at the bus and counted about 3200 e of
  bus-switch noise at slow_hot that the sampled charge never sees. It now
  probes the charge on the bottom plates.

Channel noise with the comparator counted
-----------------------------------------

The enc bench now adds the comparator's input noise, from a .noise run of its
input pair at the integration operating point weighted by the integration
window, referred to the sampled voltage through the top plate's attenuation
and to the input through CF (enc.comparator_e). The limit is 4000 e at every
corner.

Attempt 1: the comparator counted, nothing else changed
  enc gave 3944, 3664, 4526 and 4554 e at typical, slow_cold, slow_hot and
  fast_hot, with the comparator at 27 to 44 uV (1840 to 2470 e). The
  StrongARM's 128/0.26 um inputs ran at gm/Id of about 7 at the integration
  point, so the window of 0.38 ns at fast_hot bought little charge per unit
  of noise.

Attempt 2: input device of 600/0.13 um
  Doubling the input device's width takes it near weak inversion, and its gm
  lowers the input-referred noise of the folding and load sources as well.
  The CSA's own part fell from 3815 to 3558 e at slow_hot and from 3831 to
  3567 e at fast_hot, but with the comparator unchanged enc stayed at 4312
  and 4339 e. The baseline at fast_hot fell from 0.350 to 0.310 V, still
  inside the 0.29 V the vpre range allows.

Attempt 3: 24 pF load and a shorter, wider comparator input pair
  The CSA load went from 16 to 24 pF, which lowers both the amplification and
  the reset shares, and the comparator inputs went to 384/0.13 um, where the
  higher threshold of the short device raises gm/Id at the start of
  integration from 7 to 11 at fast_hot and from 12 to 19 at slow_cold. enc
  gave 3417, 3156, 3851 and 3932 e (comparator 1354 to 1888 e, 19 to 32 uV),
  and settle stayed at most 0.092 LSB. The channel bench, though, gave a
  memory of 1.67 LSB at fast_hot (limit 0.5): after 6 pC the output has to
  slew 0.7 V back down through the 0.33 mA load branch, which takes 65 ns
  into 30 pF, and the reset no longer settles by tick 16. With the 300 um
  input device the memory was 1.57 LSB, so the load is the cause.

Attempt 4: 20 pF load
  With 20 pF the memory at fast_hot is 0.47 LSB (0.04 LSB at 16 pF), enc is
  3978 e at fast_hot and 3899 e at slow_hot, and the reset loop keeps 63.1
  degrees at fast_hot. Both enc and the memory meet their limits with little
  margin, because each pulls the load the other way. The comparator's wider
  pair also took its decision time at slow_cold from 2.9 to 3.4 ns and its
  kickback offset from under 0.5 mV to 15.8 mV, so the strobe's compensation
  capacitor went from 6.7 to 9.5 um square (+5 mV at typical and slow_cold,
  -5 mV at fast_hot, from the comparator bench).

Operating point of the enc bench
  The comparator's window comes from a transient of the whole enc deck. With
  the 1 MH DC hold in place that transient stopped on a time step of 1e-23 s
  at the CSA's fold node at slow_hot, and a converting DAC whose top plate and
  bus were held by 1 GOhm made the operating point land on a wrong solution
  (0.377 V at the input instead of 0.409 V at typical). The holds are now
  inductors, shorted to 1 nH for the transient only.

Channel noise with the pins counted
-----------------------------------

The comparator's noise pair had both inputs on vcm, so vcm's noise cancelled,
and the DAC and the references took no part. The enc bench now puts vcm
behind its own 10 ohm on the pair's first input and the open top plate of a
DAC at the pedestal code, its references behind 10 ohm each, on the second
(commit 2c47ff3). The figures below are from ``signoff sim signoff/puma.toml
enc --samples 0`` on scratch copies of the tree at c3e8c5e, each with the
change named. The fast_hot runs of attempts 1 and 3 held the decision DAC's
plates by their resistors alone, without the DC inductors of c3e8c5e, which
at fast_hot gives the same noise at the decisions to four digits. With nothing changed, enc gave 3656, 3330, 4112 and 4250 e at
typical, slow_cold, slow_hot and fast_hot (limit 4000). At fast_hot the
decisions carried 39.7 uV: the pair and the DAC's switches 35.0 uV, vcm
16.5 uV and vrefn 8.7 uV.

Attempt 1: decoupling inside puma_dac
  104 pF of MIM on vcm took vcm's part at fast_hot from 16.5 to 6.6 uV and
  enc to 4158 e, 66 pF instead of 22 pF on each reference took vrefn's from
  8.7 to 6.0 uV and enc to 4138 e, and a dummy-switch driver four times
  wider, whose noise reaches the top plate through the dummy's gate, gave
  4126 e.

Attempt 2: wider vrefn switches
  Doubling every vrefn bit switch (96 um at the MSB) lowers the thermal
  noise that the plates of a low code put on the top plate. enc gave 3551,
  3271, 4010 and 4088 e. The pair alone now carries 31.8 of the 34.8 uV at
  the decisions at fast_hot, and with the CSA's shares (3508 e there) it
  leaves about 3996 e even if nothing else reached the decisions.

Attempt 3: larger integration capacitors
  Integration capacitors of 29.6 um square instead of 26 um (1.3 times)
  lengthen the comparator's window from 0.327 to 0.387 ns at fast_hot and
  gave 4017 e there and 3943 e at slow_hot. The comparator bench's decision
  time at 0.25 LSB at slow_cold went from 3.40 to 3.94 ns, more than the
  0.46 ns that the SAR loop keeps there, so the change was left out.

The design kept attempts 1 and 2, and the CI run at 3a5bd35 gave 3549, 3269,
4008 and 4085 e.

Attempt 4: wider pair, narrower tail
  The pair's noise power goes as 1 / (gm/Id C dV) whatever its current, with
  C and dV the integrating nodes' capacitance and swing. At fast_hot the 64
  um tail switch let the pair draw 8.6 mA during the integration, far into
  strong inversion. At slow_cold the pair itself limits the current, since
  vcm leaves it little overdrive. A pair twice as wide (768/0.13 um) lowers
  the current density at every corner and speeds the decision at slow_cold,
  and a tail of 48 um instead of 64 um holds the density down at the fast
  corners. The runs below are ``signoff sim signoff/puma.toml BENCH
  --samples 0`` on scratch copies of 665fc0a with the change.

  ==================  ==========  ====================  ===========================
  Pair, tail (um)     Xck (um)    slow_cold decision    enc at slow_hot, fast_hot
  ==================  ==========  ====================  ===========================
  384, 64 (before)    9.5         3.41 ns               4008, 4085 e
  576, 64             9.5         3.09 ns               3939, 4005 e
  576, 32             9.5         3.87 ns               3880, 3937 e
  768, 64             13.7        3.07 ns               3893, 3954 e
  768, 48             13.7        3.36 ns               3872, 3928 e
  768, 32             9.5         3.84 ns               3841, 3883 e
  960, 64             15.3        3.06 ns               3859, 3914 e
  ==================  ==========  ====================  ===========================

  The 3.86 ns that the SAR loop leaves at slow_cold rules out a 32 um tail.
  With 768 and 48 um, and the strobe's compensation capacitor scaled with
  the pair and sized on the comparator bench as before (13.7 um), the
  linearity bench's converter read every code 15 to 36.5 LSB high, and at
  fast_hot the input at code 992 came out at 1023, so the model's inl there
  was 3.21 LSB (limit 1.5). The kickback returns through the plates and the
  references in the converter, which the comparator bench does not model,
  so the capacitor is now sized in the converter: 14.5 um left the codes 4
  to 25 LSB high, and 15.2 um leaves them -5.5 to +13 LSB off, with inl
  within 0.48 LSB at every corner. With 15.2 um enc gave 3425, 3183, 3872
  and 3931 e, the decision at slow_cold takes 3.42 ns, inject stays within
  -0.62 to +0.38 LSB, and the channel's power rises from 2.302 to 2.352 mW.
  The design keeps this attempt.

  The CI run of fce3d2f then voided inject_mismatch: in sample 13 at
  typical, ngspice stopped on a time step of 6e-22 s at vrefp, 1.568 us
  into the run (a bit trial of the last cycle), and the row had no value
  for that sample. The same deck with rshunt=1e12, as settle has, runs
  through and gives +0.38 LSB there, so bench/inject.sp now sets it.

Test injection at the trimmed pedestal
--------------------------------------

inject kept the operating point's first guess for vpre (pedestal 85 to 96),
on the ground that a difference of two codes does not depend on the
pedestal. It does, by a code, because the pedestal's place within its code
decides whether the difference rounds up or down. The bench now trims vpre
from a 0 pC cycle and converts the zero and half-scale cycles at the trimmed
start level and again half an LSB lower (commit c3e8c5e). It then gave -3.62
LSB at fast_hot (codes 33, 443 at the lower start level) and -2.62 LSB at
typical (limit 3). A copy of the settle deck in test mode, with the
converter left out, put the CSA output's step for vtest = 0.5 V at 412.15
LSB at fast_hot and 412.70 LSB at typical against the ideal 413.62 LSB, the
same 150 ns and 600 ns after the step, so about 1.5 LSB of the error is the
front end's static gain. A DC sweep of the open-loop gain gave 3600 to
6500 over the range at fast_hot, which explains about 0.5 LSB of it, and
the rest was not traced. The converter took another 1 to 2 LSB between
codes 33 and 443. The attempts below are ``signoff sim signoff/puma.toml
inject --samples 0 --corner fast_hot`` on scratch copies of c3e8c5e.

Attempt 1: 104 pF on vcm
  Codes 32, 443, 32 and 442, -3.62 LSB. The trim code fell from 96 to 92.

Attempt 2: 66 pF on each reference as well
  Codes 32, 444, 32 and 443, -2.62 LSB.

Attempt 3: the vrefn switches doubled and the dummy's driver widened
  Codes 32, 445, 32 and 445, -0.62 LSB, and -0.62 LSB at typical. The
  sampled levels still differ by 412.1 LSB at fast_hot, so the converter
  now reads the half-scale code 0.9 LSB further from the zero one instead
  of 1.6 LSB nearer. Doubling the vrefp switches as well gave -2.62 LSB at
  fast_hot and -1.62 LSB at typical, and attempt 3 with 44 pF instead of
  104 pF on vcm and 44 pF on each reference gave -1.62 LSB and -0.62 LSB,
  with enc at 4110 e at fast_hot. Neither was taken. The CI run at 3a5bd35
  gave -0.62 LSB at every corner and -1.62 LSB at worst in the 30 mismatch
  samples, and make inject-crossings -1.62 to -0.62 LSB at the nine
  crossings (doc/runs_outside_ci.rst).

Sampling gate and DAC
---------------------

Top-plate switch too small
  With a 30 um top-plate switch the sample bench settled to 1.3 LSB at
  typical (limit 0.5), because the tracking current of the whole array flows
  through it. It was raised to 130 um and then 170 um.

Gate and bus switches at slow_cold
  The first sizes gave 213 ohm and 0.28 LSB in the sample bench at slow_cold,
  where VTN + abs(VTP) is close to the supply. Both were scaled up by 1.25,
  which gives 170 ohm and 0.127 LSB.

Trial settling
  With 29 pF of reference decoupling and small bit switches the top plate was
  still 2.8 to 5.4 LSB off 4.3 ns after a trial edge at slow_cold. One gate
  between request and switch, MSB switches of 192 um (vrefp) and 48 um
  (vrefn), and 2.4 pF of decoupling bring it to 0.03 LSB.

Break-before-make
  Cross-coupled gap generators latched up with the controls behind 100 ohm,
  and gmin stepping failed. The gaps now come from long-channel delay
  inverters alone. A first delay stage gave 3.2 ns and a shorter one 0.68 ns
  at fast_hot (limit 1 ns); the final stage gives 1.13 ns. Shortening the bus
  phase delay once cut the bus-to-reference gap to 0.3 ns at fast_hot; two
  long stages restore 2.5 ns. An rppd resistor tried in a delay stopped the
  operating point from converging, so no resistor is used there.

Comparator
----------

History and kickback
  A floating StrongARM tail left 1.7 mV of history from a full-scale decision,
  which a tail reset cuts to about 0.16 mV. Kickback onto the floating top
  plate gave 10 to 12 mV of offset and the top-plate switch another 13 to
  20 mV of injection. A compensation capacitor from the strobe and an
  injection dummy reduce them to the residue that the ADC offset entry below
  describes.

Input length
  Inputs at 0.13 um slowed the integration to 2.1 ns, so they went back to
  0.26 um (128/0.26 um). The noise work later brought them back to 0.13 um
  in a wider pair, 384/0.13 um, whose higher threshold raises gm/Id at the
  start of integration (channel noise, attempt 3). The decision time at
  slow_cold went from 2.9 to 3.4 ns, which leaves the SAR loop 0.46 ns
  before the setup time.

ADC offset
----------

The adc bench converts inputs 0.25 LSB either side of codes 256, 512 and 768
and counts codes that differ from floor((vin - vrefn) / LSB), so it needs the
converter's own offset well under 0.25 LSB (0.13 mV).

Attempt 1: one-sided cancellation
  The kickback capacitor and the top-plate injection dummy leave -0.3, -0.1,
  -0.4 and -4.9 mV of offset at typical, slow_cold, slow_hot and fast_hot
  (up to 9 LSB). In the channel the pedestal trim absorbs it, but the adc row
  counts it as code errors.

Attempt 2: replica reference plate
  The comparator's reference input was moved from vcm to a replica of the top
  plate (6.47 pF of MIM switched to vcm by a copy of the top-plate switch,
  returned to vrefn through an NMOS that copies the bit switches), with equal
  kickback capacitors on both inputs and a slow top-switch turn-off. The adc
  bench then gave 0, 2, 1 and 2 code errors at typical, slow_cold, slow_hot
  and fast_hot, with errors of up to 1.25 LSB that depend on the code (high
  at 256 at the slow corners, low at fast_hot), so more than an offset is
  left. The replica's own kT/C noise (22 to 28 uV) raised the enc figure to
  4142 e at slow_hot and 4067 e at fast_hot (limit 4000). The replica was
  taken out again, because enc is a row of the specification. Along the way
  a plate tied to vss moved codes by 3.5 to 6.5 LSB (the kickback returns
  through the bit switches on the top plate but straight to ground on the
  replica), a fixed rsil return did not follow the switches over corners,
  and 20 fF on the return node stopped slow_hot on a too-small time step.

Attempt 3a: where the error comes from
  A copy of the adc deck with the bits held at a fixed code and no strobe
  reads the top plate after sampling. At typical the sampled level was off
  by 0.71, 0.40, 0.03, 0.00, -0.08 and -0.01 LSB at levels 68, 256, 482,
  512, 768 and 895 LSB. Over the same levels it spread by 0.57, 0.18 and
  0.24 LSB at fast_hot, slow_cold and slow_hot, around -3.1, +1.3 and +0.9
  LSB. The same deck with three strobes at the code put the trip point
  5.30, 4.73, 4.27, 4.17, 4.27 and 4.64 LSB high at typical. So the
  sampling gives most of the code-dependent part, and the comparator a
  nearly constant 4.2 to 4.6 LSB. The comparator bench drives its floating
  input from an ideal source and gives -0.01 mV at typical, but with 60 ohm
  in series with its plate it gives +3.3 mV. In the converter the kickback
  returns through the bit switches and the 10 ohm references, so the
  kickback capacitor, which was tuned on the bench, leaves 2.2 to 2.5 mV.
  It is highest at the ends of the range, where every plate returns through
  the same reference.

Attempt 3b: slow top-switch turn-off
  With a fixed 40 ohm in place of the sampling gate, the spread at typical
  fell from 0.79 to 0.16 LSB. The gate's resistance (13.5 to 26.6 ohm over
  the swing at typical, 17 to 85 ohm at slow_cold) sets how much of the top
  switch's channel charge lands on the top plate while the switch still
  conducts. A 0.3 um pull-down on the switch's gate, with the dummy at 0.29
  of Mt, gave spreads of 0.30 and 0.09 LSB at typical and fast_hot but 0.65
  and 0.44 LSB at slow_cold and slow_hot, and offsets from -10.8 to +6.4 LSB
  over the corners, because the fall rate then follows the corner. It was
  dropped.

Attempt 3c: hard top-switch turn-off
  A 40 um pull-down, with a 12 um pull-up in the predriver, turns Mt off
  before its channel can redistribute, so the charge divides as in the
  device and no longer as the gate's resistance says. With the dummy raised
  from 0.46 to 0.51 of Mt, the sampled level is off by -0.02 to 0.11, 0.33
  to 0.48, -0.55 to -0.51 and -0.63 to -0.62 LSB at typical, fast_hot,
  slow_cold and slow_hot (spreads of 0.12, 0.16, 0.04 and 0.01 LSB). The
  trip point at typical is now 4.73, 4.36, 4.17, 4.17, 4.36 and 4.64 LSB
  high at the six levels, bowed as the kickback is. The adc bench gives 6,
  6, 3 and 5 code errors at typical, fast_hot, slow_cold and slow_hot,
  against 6 at every corner before. Its codes are 4 to 5 LSB high at
  typical, 8 to 9 LSB high at fast_hot and 0 to 1 LSB high at the slow
  corners, against 4 to 5, 5 to 6 and 2 to 3 LSB before. At fast_hot the
  old dummy's excess (-3.1 LSB) had hidden part of the comparator's offset.
  What is left is that offset, which the pedestal trim absorbs in the
  channel but the adc row counts. The sample bench is unchanged (0.127 LSB
  at slow_cold), and enc gives 3830 e at fast_hot and 3820 e at slow_hot,
  as before.
  These runs had the comparator's earlier 128/0.26 um inputs. The wider pair
  that the noise work brought in kicks back harder, and the README gives the
  adc codes that it leaves.

Attempt 3d: reference decoupling
  With the 384/0.13 um comparator pair, inject at fast_hot gave -4.62 LSB
  (limit 3), codes 100 and 509: the kickback, returning through the plates
  and the references, moves codes near 100 against codes near 500 by about
  2 LSB more than it did with the old pair. With 22 pF instead of 2.4 pF on
  each reference inside puma_dac, inject at fast_hot gave -2.62 LSB (codes
  96 and 507) and the adc codes at fast_hot read 26 to 27 LSB high at every
  input, against 28 to 30 before. The constant part is the comparator's
  offset in the converter, which the pedestal trim absorbs and the adc row
  counts.

References through a package
  Bonded through a package (0.5 ohm, 2 nH), every adc code moved by +24 to
  +25 LSB at slow_cold and +63 to +64 at fast_hot. vcm has no decoupling in
  the macro, and each strobe draws up to 0.45 pC from it into the
  comparator's input pair, which the 2 nH can't supply, so vcm fell by 73
  to 87 mV at the decisions and rang. The 22 pF on the references behind
  2.0 ohm rang with the bond as well (Q near 4). 22 pF with 10 ohm on vcm
  left 9 codes, and 44 to 89 pF left 2 to 3. The test chip now carries 118
  pF on vcm behind 1 ohm and 10 ohm in series with each reference, which
  leaves +1 to -3 codes common to all codes. The same parts inside puma_dac
  left enc at fast_hot 0.03 e under its limit, so the macro keeps its 10
  ohm interface (doc/runs_outside_ci.rst, Package on the references).

Logic
-----

Control outputs at the slow corner
  The controls must leave the logic within 0.45 ns of their clock edge at
  ss. With the stock flow's defaults (output ports buffered, setup margin
  0.02 ns) the routed logic had -0.107 ns of setup slack at the slow
  corner with the 5 % derate: csa_rst -0.107, dac_trk -0.088, dac_top
  -0.031, dac_bit[7] -0.019 and inj_pre -0.014 ns. The kit's flip-flop alone
  takes 0.29 to 0.30 ns from clock to output at ss, which leaves about
  0.15 ns for a gate, a port buffer and the clock's lateness.

  Attempt 1, no buffers on the output ports, so that the flops and gates
  drive the ports: -0.058 ns.

  Attempt 2, a setup margin of 0.15 ns in the flow, so that repair sizes the
  port drivers up: -0.007 ns.

  Attempt 3, csa_rst and dac_trk take their falling-edge change from clk
  itself (csa_rst = reset_rise & (reset_fall | ~clk), dac_trk = track_rise |
  (track_fall & clk)), because the falling-edge flop behind the clock
  inverter came 0.054 ns late: -0.039 ns, since dac_trk was now mapped to
  o21ai_1, which the kit has in one weak size only.

  Attempt 4, o21ai_1 on the flow's don't-use list: +0.016 ns, met. Steps 1,
  2 and 4 without the RTL change gave -0.019 ns, so the change is needed.
  The slack is thin, and the slow Liberty is characterised at 125 C, above
  the specification's 85 C.

Model benches
-------------

Model trim below code 32
  In the first 30-run dnl bench at slow_cold, sample 21 trimmed from code
  30, and the model's testbench subtracted 32 from the unsigned code, which
  put vpre at 5.2 MV and every code of the ramp at 0. The trim now takes the
  code as a signed integer. The transistor benches' trim (bench/trim.inc)
  works in real numbers and never had the fault.

INL with the converter's error
  The linearity bench's model first took the converter's error from one
  transistor conversion at the centre of each of codes 32, 256, 512, 768 and
  992. At fast_hot these read 28, 27, 26, 27 and 29 LSB high, and the inl
  row gave 1.52 LSB (limit 1.5), while the other corners gave 0.02 to 0.32
  LSB. A single conversion resolves the error to a whole LSB only, so half
  of that bow could be the rounding. With two conversions a code, a quarter
  of an LSB inside either edge, the table read 28, 27, 26.5, 27 and 28.5 LSB
  high and the row 1.13 LSB at fast_hot, met. The bow itself is the
  comparator's kickback returning through the plates and references, which
  is largest at the ends of the range (ADC offset, attempt 3a).

Run time
--------

Channel at slow_hot with a 0.5 ns step limit
  In the run of .ci/run at commit ed6f2dd the channel bench stopped at
  slow_hot on a time step of 6e-22 s at 66 ns, in cycle 0, so the trim read
  code 0 and the run was void. The same deck with a 0.4 ns limit, with
  reltol 5e-4, or with no limit ran past that point and trimmed from code 76.
  The channel deck now steps up to 0.4 ns, which its slow_hot run checks
  in the next run of CI.

Whole-channel transients
  The plan gives a whole-channel run at most 2 minutes on one core. In the
  sign-off run the channel bench took up to 344 s, inject up to 183 s, adc up
  to 267 s and power 381 s. A profile of inject (doc/run_time.rst) puts 85 %
  of the analysis into device evaluation at each Newton iteration, and only
  8 % into factoring and solving the matrix, so the 1024 DAC units, which
  are linear and only enlarge the matrix, are not where the time goes. The
  iterations come from XSPICE's trtol of 1, from ngspice's default step
  limit of 0.1 ns (96 points in every quiet tick) and from the DAC switching
  and comparator regeneration of the ten conversion ticks.

Looser tolerances
  set xtrtol=7, which restores the usual trtol of 7 for circuits with XSPICE
  devices, cut the iterations of inject by a third, and method=trap by a
  fifth. Both moved codes by 1 to 3 (the zero code of inject from 32 to 30
  and 33) while the sampled levels stayed within 0.1 mV, which is most of
  the inject row's 3 LSB. Only the step limit keeps the committed codes, so
  the converting benches and power now step up to 0.5 ns, which saves 15 %
  of the iterations of inject and 16 % of those of channel. That is short
  of the 100 CPU-seconds per simulated microsecond that we aimed for.

Codes at fast_hot
  Even the committed reltol of 1e-3 is not quite converged at fast_hot. A
  run at reltol 1e-4 converts inject's 0 pC sample to 32 where the benches
  give 33, so inject reads -2.62 LSB there against -1.62 LSB converged, and
  channel's unclipped codes are one higher (gain unchanged). The cost of
  reltol 1e-4, about twice the iterations, was not taken.

CI time
  CI must finish within 25 minutes on 8 cores, and the project aims at 200
  core-minutes of analysis, which a 2-core machine would still run within
  CI's 120 minutes.

Attempt 1: step limit
  The run of .ci/run at commit ed6f2dd took 60 minutes and 396
  core-minutes, 278 of them in inject's 34 runs, after the 0.5 ns step
  limit of the converting decks (doc/run_time.rst, Settings).

Attempt 2: merged fingers
  Merging the fingers of the extracted CSA core (339 transistors into 34
  devices written with m, doc/run_time.rst) halved inject and channel. The
  run at commit 5d8426b, which adds the model benches (51 core-minutes),
  the logic bench and the flow, took 35.9 minutes and 239 core-minutes. The
  transistor converter that the linearity and agree benches then took on
  for the model's converter error brought the run at commit 42db4bd to 47.0
  minutes and 284 core-minutes: inject 106, linearity with its planted fault
  47 and agree 47.

Attempt 3: cycle 0, solver settings and the planted DAC fault
  A 2 ns clock for cycle 0's conversion, which no bench reads, saved 10 % of
  inject's iterations but either shortened the CSA's reset settling in cycle
  0 or moved inject's 0 pC code at typical from 85 to 86. KLU took twice the
  Newton iterations, and xtrtol=2 moved a code at fast_hot (doc/run_time.rst,
  Cycle 0 on a fast clock). None was taken. The planted fault
  dac_group_short now fails the dnl row, whose 30 short runs fill the 8
  cores, where the linearity row reran four runs of about 7 minutes each,
  each with its transistor converter. That saved about 5 core-minutes, and
  the faults check took 632 s instead of 694 s. The run at commit 1000bfa
  took 47.2 minutes and 291 CPU-minutes, against 53.4 minutes and 335
  CPU-minutes at 95e1820 on the same machine.

Attempt 4: the operating point, the model ramp and the adc bench
  A profile of inject at typical with perf gave 43 % of the CPU to the PSP
  devices' evaluation (psp103.osdi), 10 % to libm inside it, and most of the
  rest to the sparse matrix in ngspice. The DAC holds 344 of the channel's 492
  transistors. The operating point took 11.3 s of each converting run,
  because dynamic and true gmin stepping both fail before source stepping
  succeeds. With gmin stepping skipped (optran 1 0 1 0 1u 0 in the converting
  decks) it took 1.9 s, gave the same reset level to ten digits and the same
  inject codes at typical, and source stepping converged at all four corners
  and in all 30 mismatch samples of inject. But the agree bench's channel at
  typical then stopped on 'Timestep too small' at 653 ns (tick 2 of cycle 2),
  where the committed order had run through, so the decks keep ngspice's
  order and the 9 s stay. Taken: the model ramp simulates only the intervals
  of its charge grid where the code changes (43 to 29 CPU-s a dnl run at
  slow_cold, the same figure in all 30 samples), and the adc bench's six
  inputs are now six of the transistor converter's ten, so that the
  linearity bench judges adc_code_errors and the adc bench leaves CI.

Where it stands
  The profile of inject puts 112 s of its 172 s into device evaluation and
  44 s into the matrix, for about 220 time points in each conversion tick
  and 38 in each quiet tick, all at clock edges and switching events. The
  rows that CI runs on transistors need inject 34 times (two conversions
  and two amplifications each), the transistor converter 8 times (ten
  conversions each) and the transistor channel 8 times, which took about
  200 core-minutes in the run at 42db4bd before any other bench. The
  target is now 100 minutes on two cores and 180 CPU-minutes. The
  clean-clone run at 2c14b28 on two cores took 151 minutes and 283
  CPU-minutes, with every deck 10 to 15 % slower than in the run at
  1000bfa, so this attempt's saving of about 25 CPU-minutes does not show
  against that run. Skipping the conversion of the sample after rst_n
  gave the committed codes in inject and channel at typical and in inject
  at fast_hot on a scratch copy (doc/run_time.rst) and is the next lever,
  with the power bench's window moved to a converting cycle. The figures
  stand in signoff/pending (ci_time).

  Since then inject trims and converts two pairs of cycles (1.675 us
  instead of 0.75 us), because its figure turns on the pedestal's place
  within its code. The clean-clone run at 3a5bd35 on 8 cores took 66.8
  minutes and 447 CPU-minutes, inject's 34 runs 267 of them.
