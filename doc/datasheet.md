# puma-charge datasheet

puma-charge is a one-channel readout macro for a calorimeter front end on IHP
SG13G2 at 1.2 V. It converts up to 4 pC from a 40 pF detector pad to a 10-bit
code every 308 ns. A charge-sensitive amplifier (CSA) integrates the pad
charge on a 9 pF MIM feedback capacitor, a transmission gate samples its
output onto a bottom-plate binary MIM DAC, and a StrongARM comparator with
SAR logic finds the code. A precharger steps a 4 pF injection capacitor from
the vpre level when the CSA leaves reset, so every amplification starts low
in the CSA's high-gain range. In test mode the same injector delivers a known
charge from the vtest level, which lets a production tester check the gain
and linearity with no particle source.

A channel has to be trimmed before use. The tester sets vpre so that 0 pC
converts to code 32 (the pedestal), and trims again when the chip's
temperature moves by more than 5 degrees (see Pedestal trim and drift).

| Figure | Value | Run |
|---|---|---|
| Input range | 0 to 4 pC, detector capacitance 40 pF | |
| Resolution | 10 bits, pedestal at code 32 after the trim | |
| Nominal gain | 1024 / (CF (vrefp - vrefn)) = 206.9 codes per pC | |
| Gain error | +0.06 % at typical, -9.2 % to +11.1 % over the corners (MIM spread) | CI |
| Conversion rate | one code every 308 ns (32 clk periods of 9.625 ns) | |
| Latency | code out 256 ns after the charge arrives (tick 11 of the next cycle) | |
| ENC | 3183 to 3931 e rms over the corners (.noise estimate, weighted as in doc/architecture.rst, Noise budget) | CI |
| Power | 2.35 mW at typical while converting | CI |
| Linearity | DNL above -0.26 LSB in 30 mismatch samples, INL within 0.49 LSB (model) | CI |
| Supplies | vdda and vddd 1.2 V (1.08 to 1.32 V), 0 to 85 C | |

## Pins

Logic levels are 0 and vddd. The analog levels are those that the benches
apply, each through the source impedance given under References and bias.

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | input | CSA reset level, 0.31 to 0.48 V over the corners | Detector pad (40 pF). Signal charge is drawn out of the pin, which raises the CSA output by Q / CF. |
| vpre | input, analog | 0 to 0.7 V, trimmed per channel | Precharge level. The injector plate steps to vpre at tick 16. Change it only in ticks 0 to 15. |
| vtest | input, analog | 0 to 1 V | Test-mode plate level. With test high the plate sits at vtest during reset, so the channel sees Cinj times vtest of charge (0.5 V gives about 2 pC). |
| vrefp | input, reference | 0.80 V | Top of the ADC window. |
| vrefn | input, reference | 0.25 V | Bottom of the ADC window. 1 LSB = (vrefp - vrefn) / 1024 = 0.537 mV at the CSA output. |
| vcm | input, reference | 0.55 V | Comparator reference and DAC top-plate level. |
| ibias | input, current | 10 uA into the pin | Bias of the CSA. |
| clk | input, logic | 103.9 MHz, 50 % duty | One tick per period, 32 ticks a cycle. |
| rst_n | input, logic | active low, asynchronous | Holds the CSA in reset, stops the channel and clears valid. The first rising clk edge after its release is tick 0, so it must be released clear of a rising edge. |
| sync | input, logic | active high, synchronous | Restarts the cycle at tick 0 (see Timing). |
| test | input, logic | active high, taken at tick 0 | Test mode for the whole cycle. |
| code9 to code0 | output, logic | vddd | Code of the last sample, MSB first. Changes at the rising edge that starts tick 11 and holds for the cycle. |
| valid | output, logic | vddd | High for tick 11 when the code comes from a complete cycle. |
| vdda | supply | 1.2 V | CSA and comparator. |
| vddd | supply | 1.2 V | Logic and switch drivers. Follows vdda. |
| vss | ground | 0 V | Common ground. |

The pin order of the subcircuit puma_channel is in, vpre, vtest, vrefp,
vrefn, vcm, ibias, clk, rst_n, sync, test, code9 to code0, valid, vdda, vddd,
vss.

## Supplies and power

vdda and vddd run at 1.2 V and are judged from 1.08 to 1.32 V and from 0 to
85 C. In every bench vddd has the same value as vdda. The benches drive both
from ideal sources, so the macro's supply decoupling and its tolerance to
supply noise have not been simulated.

The power bench measures each block through its own supply ammeter at
typical over one converting cycle, with the logic as 160 kit cells (CI
run).

| Block | Power (mW) |
|---|---|
| CSA (vdda and its reset driver) | 1.881 |
| comparator | 0.319 |
| logic (160 kit cells) | 0.105 |
| DAC drivers | 0.033 |
| references and level pins | 0.009 |
| sampling gate | 0.003 |
| injector | 0.002 |
| total | 2.352 |

## Timing

The logic counts ticks 0 to 31 on the rising edge of clk. The CSA is in reset
for ticks 0 to 15 and amplifies in ticks 16 to 31. The sample is taken at
the start of the next cycle, and the ten bit trials run in its ticks 1 to 10
while the CSA is already in reset again. The diagram shows one cycle after
the first, with half a tick per character.

```
tick       0       4       8       12      16      20      24      28
clk        ‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_
csa_rst    _‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________________________________
inj_pre    ‾________________________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
dac_trk    ‾_______________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
dac_top    ______________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
dac_park   ______________________‾‾________________________________________
cmp_strobe ___‾_‾_‾_‾_‾_‾_‾_‾_‾_‾__________________________________________
valid      ______________________‾‾________________________________________
code9..0   ======================X=========================================
```

The diagram follows rtl/puma_logic.sv. The controls are internal, and of
its rows only clk, valid and the code are pins.

| Edge | Action |
|---|---|
| tick 0 rising | dac_top opens, which is the sample instant |
| tick 0 falling | dac_trk opens, csa_rst closes, inj_pre falls |
| ticks 1 to 10 | trial bit set on the rising edge, comparator strobed while clk is low, decision taken on the next rising edge |
| tick 11 rising | last decision taken, code and valid out, plates and bus park at vrefn, top plate back to vcm |
| tick 12 rising | dac_park opens and dac_trk closes, so the DAC tracks the CSA output |
| tick 16 rising | csa_rst opens |
| tick 16 falling | inj_pre rises and the plate steps to vpre |

The benches deliver the detector pulse 4 ns after tick 16 as a 10 ns current
pulse, and the sample follows 150 ns later. The code of that charge comes out
at tick 11 of the next cycle, 256 ns after the pulse.

A sync taken in tick 31 leaves the cycle and valid alone, since the next tick
is 0 anyway. A sync taken in ticks 1 to 10 restarts the conversion of the
held sample. Any other sync, and the release of rst_n, clears valid for the
next code, because that sample did not come from a complete reset and
amplification.

## References and bias

The benches drive vrefp, vrefn, vcm and vpre from ideal sources behind
10 ohm, which stands for the ASIC's own reference buffer, and vtest behind
10 ohm as well. ibias is a 10 uA current source into the pin. clk, rst_n,
sync and test come through 50 ohm with 0.1 ns edges.

Inside puma_dac, vrefp and vrefn each pass a 2.0 ohm rsil resistor onto
about 66 pF of MIM decoupling, and vcm carries 104 pF of MIM at the pin. The
comparator decides the top plate against vcm, so the noise of vcm's source
at each decision reaches one input alone, and the references' noise reaches
the other through the plates. The decoupling filters both below the
comparator's integration window. The comparator's kickback also returns
through the plates and the references, and moves low codes against middle
ones. Each strobe draws 0.67 to 0.89 pC from vcm into the comparator's
input pair, which vcm's decoupling supplies.

A test chip that bonds vrefp, vrefn and vcm through a package (0.5 ohm,
2 nH and 1 pF at the pin) needs a network of its own beside the macro: 118
pF on vcm and 10 ohm in series with each reference. With it, the ADC codes
moved by +4 (slow_cold) and +5 to +6 LSB (fast_hot) against the 10 ohm
runs, an offset common to all codes that the pedestal trim absorbs. The
bare package moved them by +1 to +4 LSB at slow_cold, 3 codes of which
depend on the code (`make package` on the netlists of fce3d2f,
doc/runs_outside_ci.rst).

## Specification

Every figure below is judged by `signoff` against the locked limits
(signoff/puma.limits.toml) and the project's own rows in signoff/puma.toml,
in the CI run (`bash .ci/run` on a fresh clone of commit 40f7439 on 8 cores, see Runs).

| Source | What was simulated |
|---|---|
| extracted | the CSA core and the injector from their extracted layouts (Magic, capacitance only, the core's fingers merged), the other blocks as schematics with junction areas and estimated wire loads, and the logic in d_cosim (as kit cells in power) |
| schematic | every block as a schematic |
| model | the real-number SystemVerilog model, with its parameters from block simulations at the same corner (the CSA core and injector extracted) |
| RTL | the logic in Icarus |
| flow | the logic through the kit's OpenROAD flow |

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| enc | at most 4000 e | 3425 | 3183 | 3872 | 3931 | extracted, .noise estimate | met |
| enc_stretch | at most 2500 e | 3425 | 3183 | 3872 | 3931 | extracted, .noise estimate | missed (stretch) |
| settle | at most 0.5 LSB | 0.036 | 0.008 | 0.037 | 0.088 | extracted | met |
| inject | within 3 LSB | +0.38 | -0.62 | -0.62 | -0.62 | extracted | met |
| inject_mismatch | within 3 LSB, 30 samples | -0.62 (20 samples), +0.38 in the others | | | | extracted | met |
| dnl | above -0.9 LSB, 30 samples | | -0.250 (sample 9) | | | model | met |
| inl | within 1.5 LSB | 0.215 | 0.213 | 0.230 | 0.483 | model with the transistor converter's error | met |
| power | at most 2.5 mW | 2.35 | | | | extracted, logic as kit cells | met |
| power_stretch | at most 1.2 mW | 2.35 | | | | extracted, logic as kit cells | missed (stretch) |
| model_agreement | within 2 LSB | -1 | -1 | 0 | +2 | model against extracted | met |
| channel_typical | within 2 % | +0.06 % | | | | extracted | met |
| channel | within 15 % | +0.06 % | -9.12 % | -9.24 % | +11.06 % | extracted | met |
| stability | at least 60 deg | 67.4 | 71.6 | 68.9 | 63.0 | extracted | met |
| stability (puma_csa) | at least 60 deg | 67.4 | 71.6 | 68.9 | 63.0 | extracted | met |
| sample_settle | at most 0.5 LSB | 0.005 | 0.150 | 0.089 | 0.039 | schematic | met |
| logic_bench | 0 failures | 0 | | | | RTL | met |
| logic_reset | 0 unknown outputs | 0 | | | | RTL | met |
| flow_routing | 0 violations | 0 | | | | flow | met |
| flow_setup | slack at least 0 ns | 0.016 (slow) | | | | flow | met |
| flow_hold | slack at least 0 ns | 0.023 (fast) | | | | flow | met |
| adc_code_errors (own) | 0 | 6 | 5 | 6 | 6 | schematic, the linearity bench's converter run | open |
| channel_order (own) | 0 | 0 | 0 | 0 | 0 | extracted | met |
| channel_memory (own) | at most 0.5 LSB | 0.039 | 0.034 | 0.081 | 0.265 | extracted | met |

An empty cell is a corner at which the row is not judged. dnl is judged at
slow_cold alone, power and channel_typical at typical alone, and the logic
and flow rows once, with no corner. The flow times the routed logic itself
at the kit's slow (1.08 V, 125 C) and fast Liberty with a 5 % derate.

The model and the transistors agree within 2 codes at 2 pC at every corner
(445 and 446, 407 and 408, 407 and 407, 492 and 490 at typical, slow_cold,
slow_hot and fast_hot), which is the limit at fast_hot. The agree bench also
converts 0 and 4 pC on both. At 0 pC both give 32 at every corner. At 4 pC
the model and the transistors gave 860 and 860, 783 and 784, 783 and 783,
and 952 and 950.

What is unmet or not measured:

- ENC is an estimate from .noise runs at the reset, amplification and
  comparator operating points, because ngspice has no periodic noise
  analysis. It meets its limit with 69 e to spare at fast_hot.
- The stretch rows are missed. ENC is 3931 e at fast_hot against 2500 e, and
  power is 2.35 mW against 1.2 mW.
- adc_code_errors is open after four recorded attempts. The comparator's
  kickback in the converter moves every code by -5.5 (slow_hot) to +13
  (fast_hot) LSB. In the channel the pedestal trim absorbs the constant
  part, and the code-dependent part left rises by 1.5 to 4.5 LSB from code
  32 to code 992.
- The dnl bench leaves the converter's error out (signoff/pending).
- The benches delay every control of the logic by 0.45 ns from the clk pin,
  while the routed logic puts them out up to 1.0 ns after the pin at the
  slow corner and needs cmp about 0.75 ns ahead of the edge. channel, adc
  and inject with the routed delays gave CI's codes at slow_cold and
  slow_hot, and a gate-level simulation of the routed netlist with its SDF
  found no glitch on csa_rst, dac_trk or cmp_strobe at slow or fast, with
  0.15 ns of margin at the closest gate (doc/runs_outside_ci.rst). Both
  run outside CI, on an earlier macro and inject bench.
- The comparator's offset has no row, because the pedestal trim absorbs it.
  The comparator bench (`signoff sim signoff/puma.toml comparator` on the
  netlists of fce3d2f, outside CI) gives -2.7, -3.5, -6.1 and -18.6 mV at
  typical, slow_cold, slow_hot and fast_hot, with the DAC's vcm decoupling
  on its reference input. Its kickback capacitor is sized in the converter,
  where the kickback also returns through the plates and references, so
  the converter's codes read -5.5 to +13 LSB off instead.
- The merged extracted core writes each group of fingers as one device with
  m, which keeps Magic's capacitances but draws the kit's length offset once
  for the group, so the mismatch samples overstate the input device's
  spread (doc/run_time.rst).

## Noise by share

The enc bench gives the input-referred noise of each share, in electrons rms,
and the noise at the decisions in uV at the comparator's input too. The
shares add in quadrature. At the decisions the comparator's input pair sees
vcm behind its 10 ohm on one input and, on the other, the open top plate of
the DAC at the pedestal code, with the DAC's switches and vrefp and vrefn
behind 10 ohm each. The drawn CSA core loses its device names in the
extracted netlist, so only the schematic blocks' switches and the pins are
listed. `make noise-table` lists every device of the core and the injector
on the schematic, and its table is in the README (Noise by device).

| Share | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| charge frozen at reset release | 1932 | 1753 | 2143 | 2307 |
| amplification, sampled on the DAC | 2350 | 2266 | 2721 | 2612 |
| of which the DAC top switch | 866 | 992 | 1091 | 834 |
| of which the sampling gate | 618 | 530 | 663 | 665 |
| reset switch's slow noise | 399 | 443 | 509 | 374 |
| comparator and DAC switches at the decisions | 1436 (20.4 uV) | 1237 (16.3 uV) | 1565 (20.7 uV) | 1691 (26.2 uV) |
| vcm, vrefp and vrefn at the decisions | 504 | 446 | 540 | 554 |
| total | 3425 | 3183 | 3872 | 3931 |

These are the figures of the CI run. The comparator's share is bought with
its decision time, 3.42 ns at slow_cold at 0.25 LSB (comparator bench,
outside CI), which leaves the SAR loop about 0.44 ns before the setup time
of the next clk edge.

![ENC by corner and share](enc_corners.png)

## Transfer curve and linearity

The linearity bench ramps the charge in steps of 1/32 LSB through the model
and finds the first charge of every code. At typical 0 pC converts to code
32 after the model's own trim and 4 pC to code 860. INL against the best
straight line is at most 0.22, 0.21, 0.23 and 0.48 LSB at typical,
slow_cold, slow_hot and fast_hot (CI run). The model's CSA follows its
open-loop curve from a dc sweep at each corner, and over 0 to 4 pC the
output stays inside the range where the folded cascode keeps its gain, so
the INL comes from the converter's error table: the transistor converter
reads 4.5 to 8, -1.5 to 0, -5.5 to -4 and 8.5 to 13 LSB high over the
range at the four corners, highest at the top. Without that table the INL
was 0.02 to 0.04 LSB (CI run at 5d8426b).

![Model transfer curve and INL at typical](transfer_inl.png)

The dnl bench runs the same ramp in 30 mismatch samples at slow_cold, with
the DAC's bit weights from transistor DAC benches that carry the kit's
capacitor mismatch. The histogram holds the DNL of every code of the 30
samples. Their lowest DNL is -0.250 LSB (sample 9), and 4 pC converts to
code 782 or 783 there, since CF is 9.92 pF at slow_cold. The ramp steps by
1/32 LSB, so the DNL comes in steps of 1/32 LSB.

![DNL of every code of 30 mismatch samples at slow_cold](dnl_histogram.png)

The whole channel on transistors at typical converted 0 pC for the trim
(code 80), then 4, 0, 2, 6 and 0 pC to codes 859, 33, 445, 1023 and 32 (CI
run). 6 pC clips at 1023 as it should.

![CSA output and codes at typical](channel_typical.png)

## Pedestal trim and drift

The precharger starts every amplification below the CSA's reset level, and
vpre sets how far below. The tester trims vpre per channel from the code of a
0 pC cycle, because that code includes everything that sets the start level:
the CSA's reset level, the charge that the reset switch leaves on the input,
the detector capacitance and the converter's own offset. In the CI run the
trimmed values lie between 0.164 V (fast_hot) and 0.534 V (slow_cold).

With vpre kept, the pedestal falls as the chip warms, by 0.742 mV or 1.38
codes per degree at typical (drift runs of doc/runs_outside_ci.rst, spice/ of
commit 5b4cb42). It moves by 8 codes, a quarter of its distance from code 0,
in 5.8 degrees, so vpre must be trimmed again whenever the chip's temperature
has changed by more than 5 degrees since the last trim. A pedestal trimmed to
32 at 27 C clips at code 0 near 50 C. With the vpre of a typical trim, the
pedestal sits at 159 at slow_cold and at 50 at slow_hot, which bounds the
range that the trim must cover for a chip from another lot.

## Tester procedure

A production tester drives clk, rst_n, sync, test, vpre and vtest, reads the
code while valid is high, and can measure the pad voltage
(doc/tester_procedure.rst).

1. Pedestal trim. After power-up the CSA's bias filters settle slowly, so read
   Vbase only once it has stopped moving. Measure the pad in reset (Vbase),
   set vpre to (Vbase - 0.2672 V) CF / Cinj with CF / Cinj = 9 / 4, convert a
   0 pC cycle and correct vpre by (code - 32) LSB CF / Cinj, 1.21 mV a code.
   The next 0 pC code must lie within 2 codes of 32. A clipped code is
   corrected the same way and converted again, and a channel still more than 2
   codes off after three corrections fails. vpre may only change in ticks 0 to
   15.
2. Re-trim whenever the temperature has moved by more than 5 degrees.
3. Gain. In test mode, convert four cycles each at vtest = 0.5 V and 1.0 V
   and take the slope of the mean codes against the ideal Cinj / (CF LSB).
4. Linearity. In test mode, ramp vtest from 0 to 1 V over 16384 cycles and
   take DNL and INL from the code histogram.

On the model (the linearity bench of the CI run) the whole procedure takes
5.05 ms of conversion per channel. The pedestal landed on 32, the gain was
826 to 830 LSB per V (-0.15 % to +0.33 % from the capacitor-ratio ideal),
and the code density gave a lowest DNL of -0.040 to -0.042 LSB and an INL
of 0.20 to 0.51 LSB (doc/tester_procedure.rst). On transistors, with the
pedestal trimmed and at two start levels half an LSB apart, the half-scale
test code minus the zero code lies 0.62 LSB below the ideal at every
corner and at most 1.62 LSB below it in 30 mismatch samples at typical (CI
run), and at most 1.62 LSB below it at the nine crossings of
`make inject-crossings`.

## Real-number model

model/puma_channel_model.sv is a real-number SystemVerilog model of the
channel with the same pins as puma_channel, for chip-level benches in
Icarus. in carries the current drawn from the CSA input (A) and ibias the
bias current, and the other analog pins carry volts. The SAR logic inside it
is rtl/puma_logic.sv itself. It reads its parameters from a file given as
`+params=FILE`, which the model benches write at each corner.

| Block | Equation | Parameters |
|---|---|---|
| CSA and precharger | u - Vbase = Q / CF + e(u) (CF + Cin + Cpad) / CF, with Q the charge drawn since reset release less Cinj times the plate's step | Vbase, CF, Cin, Cinj and the open-loop curve e(u) (input against output level) from a dc sweep of the extracted core |
| Injector plate | vss, or vtest in test mode, during reset, and vpre from tick 16 | |
| Sampling gate | the CSA output at the fall of dac_top | |
| DAC | vrefn + (vrefp - vrefn) times the weights switched on over all weights | one weight a bit and the rest of the array, from an ac run of the DAC |
| Comparator | cmp = 1 when the sample + noise > DAC level + offset + converter error at that level | offset from a trip search of the comparator, noise, and the converter's error table |

The CSA equation is solved from a table of the charge that holds each output
level along the curve, so the open-loop gain that the folded cascode loses
near the ends of its range bends the transfer curve as it does on
transistors. Settling is not modelled, since the settle row holds it under
0.1 LSB. The comparator's input noise is a parameter, which the model
benches set to 0, so their figures are static. The converter's error is the
code-dependent part of a transistor converter (sampling gate, DAC,
comparator and logic) at five codes, less the comparator's own offset,
interpolated between them. Two conversions a code give it to the nearest
half LSB: a quarter of an LSB inside either edge of codes 32 and 992, and a
quarter of an LSB either side of the carries 256, 512 and 768, which are the
inputs of the adc_code_errors row. The dnl bench leaves it out (signoff/pending).

## Crossings

Each block's shortest bench was run outside CI at four corners that the
specification's ranges allow but the limits leave out (doc/runs_outside_ci.rst,
spice/ of commit 5b4cb42, settle again at 1b658a2).

| Corner | Process | Supply | Temp. | Resistors, MIM | Result |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | 0 C | wcs | stability, settle, sample and comparator met |
| fast_hot_low | ff | 1.08 V | 85 C | bcs | every bench met; settle 0.166 LSB from a converged operating point |
| slow_fast_caps | ss | 1.08 V | 0 C | bcs | every bench met; channel converts 4 pC to 949 and keeps its rows |
| fast_slow_caps | ff | 1.32 V | 85 C | wcs | every bench met |

A first settle run at fast_hot_low gave 11.7 LSB after its operating point
failed and ngspice went on from a transient one, which left the CSA's gate
filters off their DC levels. make crossings now runs settle with that
fallback turned off, and the converged run gives 0.166 LSB. The comparator's offset doubles
at the two capacitor crossings (about 10.9 mV), which the trim absorbs.

## Layout

The CSA core and the injector are drawn (doc/layout.rst) and simulated
extracted in every bench. The pictures come from `make layout` through
tools/plot_layout.py.

![puma_csa_core](layout_puma_csa_core.png)

![puma_injector](layout_puma_injector.png)

## Runs

| Run | Command | Commit | Folder |
|---|---|---|---|
| CI | `bash .ci/run` on a fresh clone, on 8 cores, 2026-12-24 | 40f7439 | build/signoff/puma, build/signoff/puma_csa |
| inject crossings | `make inject-crossings` (doc/runs_outside_ci.rst) | tree of fce3d2f | build/outside_inject |
| routed delays | `make routed-delays` (doc/runs_outside_ci.rst) | cda5ac5 | build/outside_routed |
| gate level | `make gate-level` (doc/runs_outside_ci.rst) | cda5ac5 | build/gate_level |
| crossings | `make crossings` (doc/runs_outside_ci.rst) | tree of fce3d2f | build/outside_crossings |
| drift | `make drift` (doc/runs_outside_ci.rst) | spice/ of 5b4cb42 | build/outside_drift |
| package | `make package` (doc/runs_outside_ci.rst) | 95e1820, f7b9a67, 3a5bd35 and the tree of fce3d2f | build/outside_package |

The plots come from the CI run's folder by

```
make plots LINEARITY_RUN=build/signoff/puma DNL_RUN=build/signoff/puma ENC_RUN=build/signoff/puma
```

and the channel plot by tools/plot_channel.py from the channel bench's
waveforms at typical in the same folder.
