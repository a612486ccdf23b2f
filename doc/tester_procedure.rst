Tester procedure
================

A production tester checks every channel with no particle source. It drives
clk, rst_n, sync, test, vpre and vtest, reads code9 to code0 while valid is
high, and can measure the pad voltage. The references vrefp, vrefn and vcm
and the bias current come from the ASIC's own buffers.

Step 1: pedestal trim
---------------------

The precharger starts every amplification below the CSA's reset level, so
that 0 pC converts to code 32 (the start level vrefn + 32 LSB = 0.2671875 V).
How far below depends on vpre, which the tester trims for each channel. We
trim from the code of a 0 pC cycle, because that code includes everything
that sets the start level: the CSA's reset level, the charge that the reset
switch leaves on the input when it opens, the detector capacitance and the
converter's own offset.

The tester proceeds as follows, with test at 0 (or in test mode with vtest at
0 V) and no charge on the pad.

1. Measure the pad voltage while the channel is in reset (rst_n low). This is
   the CSA's reset level Vbase, about 0.41 V at typical. After power-up the
   CSA's bias filters settle slowly, so read Vbase only once it has stopped
   moving.
2. Set the first guess, vpre = (Vbase - 0.2671875 V) * CF / Cinj, with
   CF / Cinj = 9 / 4. At typical this gives 0.318 V.
3. Release rst_n and read the first code. It belongs to cycle 0 and comes
   with valid in tick 11 of cycle 1.
4. Correct vpre by the code's distance from 32:

   vpre = vpre + (code - 32) * LSB * CF / Cinj,

   with LSB = 0.55 V / 1024, so one code moves vpre by 1.21 mV. A code above
   32 means that the start level is too high, and a larger vpre pushes it
   down.
5. Convert another 0 pC cycle and read its code, the pedestal. It must lie
   within 2 codes of 32.

vpre must change while the reset switch is closed (ticks 0 to 15). The plate
sits at vss (or vtest) then and steps to vpre at tick 16, so the new value
takes effect from the next amplification. A change during ticks 16 to 31
moves the plate while the CSA integrates, which puts a false charge into that
cycle, so its code must be discarded. In the benches the code of cycle 0 is
read at 440 ns (tick 11 of cycle 1, after the code is out at 425.5 ns) and
vpre changes at once, so cycle 1 is already trimmed.

Repeating the step
~~~~~~~~~~~~~~~~~~

The tester repeats steps 3 and 4 in these cases:

- The code is clipped at 0 or 1023. Such a code gives only the sign of the
  error, so the tester moves vpre by (code - 32) LSB * CF / Cinj as usual
  (at least 38.7 mV down at code 0), keeps it within the pin range, and
  converts again until a code lies between 1 and 1022.
- The pedestal of step 5 lies more than 2 codes from 32. The correction
  assumes the drawn CF / Cinj and a gain of exactly Cinj / CF from vpre to
  the start level, so a large first error can leave a residue of a code or
  so. One more correction from the pedestal removes it.

A channel whose pedestal is still more than 2 codes from 32 after three
corrections fails. The noise of one code is about 0.14 LSB rms (ENC of
3931 e at fast_hot, the worst corner of the enc bench, where one LSB is
about 27,200 e), so a single code is enough. A tester that wants a
fractional pedestal averages 8 codes.

The channel bench trims in the same way (bench/trim.inc). It converts 0 pC
in cycle 0 and prints the code that the trim saw (trim_code), the trimmed
vpre (vpre_v) and the first 0 pC code after the trim (pedestal_code). It has
no second correction, and a clipped trim code voids its run. inject trims
the same way, and then converts its zero and half-scale cycles at the
trimmed start level and again half an LSB lower, because a difference of
two codes rounds up or down with the pedestal's place within its code.
power keeps the first guess, since it does not depend on the pedestal.
Step 2 says how often the tester must trim again as the chip warms up.

Trim results
~~~~~~~~~~~~

========  =====  ===========  ========  ========  =====================
Corner    First  First guess  Trimmed   Pedestal  Figure
          code   vpre (V)     vpre (V)  code
========  =====  ===========  ========  ========  =====================
typical   69     0.3182       0.3629    32        gain_error_pct +0.06
fast_hot  78     0.0979       0.1535    32        gain_error_pct 11.06
========  =====  ===========  ========  ========  =====================

These come from the channel bench of the README's CI run (commit
40f7439). Vbase was 0.4086 V at typical and 0.3107 V at fast_hot. Without
the code step the pedestal would sit at the first code, 69 to 78. The
pedestal lands on 32 or 33 because the trim moves the start level by whole
codes, so the 0 pC sample keeps the place within its code that the first
sample had. inject's codes at tighter simulator tolerances are in
doc/run_time.rst.

Step 2: trimming again as the temperature changes
-------------------------------------------------

With vpre kept, the pedestal falls as the chip warms, by 1.38 codes per
degree at typical (the drift runs of doc/runs_outside_ci.rst). After 5.8
degrees it has moved by 8 codes, a quarter of its distance from code 0, so
the tester repeats step 1 whenever the chip's temperature has changed by
more than 5 degrees since the last trim. A pedestal trimmed to 32 at 27 C
clips at code 0 near 50 C.

Step 3: gain from the test charge
---------------------------------

In test mode the injector's plate sits at vtest while the CSA is in reset
and steps to vpre at tick 16, so the test charge is Cinj times vtest less
than the pedestal's. The code rises by vtest * Cinj / CF / LSB over the
pedestal, 827.2 codes per volt with the drawn ratio Cinj / CF = 0.444316
(3.9990 pF / 9.0003 pF, with the kit's area and perimeter terms). The
tester converts four cycles at vtest = 0.5 V and four at vtest = 1.0 V in
test mode, after the trim, and takes

   gain = (mean code at 1.0 V - mean code at 0.5 V) / 0.5 V.

Both levels lie inside the range (about 2 pC and 4 pC of signal), so the
pedestal and the converter's offset drop out of the difference. The
gain's error against 827.2 codes per volt is the channel's gain error
from CF to the references. The channel's gain row allows 15 % over the
corners and 2 % at typical.

Step 4: DNL and INL by code density
-----------------------------------

With the trim kept and test mode on, vtest ramps linearly from 0 to 1.0 V
over 16384 cycles, one level a cycle, which gives about 19 hits in each
code between the pedestal and the top of the range. The DNL of code k is
its hit count over the mean count of the codes inside the ramp, minus 1.
The first and last codes of the ramp are left out, since the ramp's ends
cut them. The INL is the running sum of the code widths against the best
straight line through them. A channel fails at a DNL below -0.9 LSB or an
INL beyond 1.5 LSB, the limits of the specification's dnl and inl rows.

vtest must be slow and clean: 1 mV of noise on it is 0.83 LSB at the
output. A tester that can only step vtest holds each level for whole
cycles and changes it while the CSA is in reset (ticks 0 to 15), as in
step 1.

Test time
~~~~~~~~~

The procedure takes 1 cycle for the trim, 1 for the pedestal check, 8 for
the gain and 16384 for the ramp, 16394 cycles of 308 ns, or 5.05 ms of
conversion per channel. The tester's own settling after each vpre change
and the read-out of 16384 codes come on top; with codes streamed to a
histogram as they come, that is the test time.

On the model
~~~~~~~~~~~~

The linearity bench (bench/model_bench.py) runs the procedure on the
real-number model with the parameters of each corner, after the ramp that
gives its own inl row. The model has no noise in these runs, and takes the
converter's code-dependent error from a transistor converter at five code
centres. From the CI run of the README (``bash .ci/run`` on a fresh clone
of commit 40f7439, the linearity bench's command logs):

==========  =====  ========  ===========  ==========  ========  ========
Corner      Trim   Pedestal  Gain         Gain error  DNL min   INL max
            code   code      (codes/V)    (%)         (LSB)     (LSB)
==========  =====  ========  ===========  ==========  ========  ========
typical     37     32        828          +0.092      -0.039    0.231
slow_cold   31     32        828          +0.092      -0.041    0.246
slow_hot    27     32        826          -0.149      -0.041    0.245
fast_hot    40     32        830          +0.334      -0.039    0.411
==========  =====  ========  ===========  ==========  ========  ========

The gain hardly moves with the corner because Cinj and CF are MIM
capacitors of one kind, whose ratio the corners keep, and the CSA's
open-loop gain leaves a fraction of a code over the range. At fast_hot the
converter's error table adds about 2.5 codes between 0.5 V and 1.0 V. The
DNL and INL by code density follows the inl row's ramp of charge (0.21 to
0.48 LSB), both set by the converter's error table, but not to the digit:
0.41 against 0.48 LSB at fast_hot and 0.23 against 0.22 at typical. The
density method builds its code edges from hit counts, about 0.1 LSB apart
at 19 hits a code, where the ramp of charge finds each edge to 1/32 LSB.
On the transistors the inject bench's error_lsb (half-scale test code
against the ideal, at the trimmed start level and half an LSB lower) was
-0.62 LSB at slow_cold, slow_hot and fast_hot and +0.38 LSB at typical in
the same run, about -0.15 % and +0.09 % of gain at vtest 0.5 V.
