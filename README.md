# puma-charge

puma-charge is a one-channel readout macro for a calorimeter front-end ASIC on
IHP SG13G2 at 1.2 V. Every 308 ns it converts up to 4 pC from a 40 pF detector
pad to a 10-bit code. A charge-sensitive amplifier (CSA) integrates the pad
charge on a 9 pF MIM feedback capacitor, a transmission gate samples its output
onto a bottom-plate binary MIM DAC, and a StrongARM comparator with SAR logic
finds the code. A precharger steps a 4 pF injection capacitor at the start of
each amplification, so the output starts below the reset level and the whole
4 pC range lands where the folded cascode keeps its gain. In test mode the same
injector delivers a known charge, which lets a production tester check the gain
and linearity with no particle source (doc/tester_procedure.rst). The
datasheet is [doc/datasheet.md](doc/datasheet.md).

The circuits are hand-written SPICE on the PDK's sg13_lv devices, rhigh, rppd
and cap_cmim, and the logic is SystemVerilog, placed and routed by the stock
OpenROAD flow (flow/). A real-number SystemVerilog model of the channel
(model/) takes its parameters from block simulations at each corner. The CSA core and the injector are
drawn by Magic Tcl scripts from the kit's device generators (layout/), and
every bench simulates them extracted.

```
            vpre  vtest                       vrefp vrefn vcm
              |     |                             |     |    |
           +--+-----+--+                     +----+-----+----+---+     +-----------------+
   pad --->| injector  |                     |   puma_dac        | top | puma_comparator |-- cmp --+
   40 pF   |  Cinj 4 pF|        +--------+   |  1024 MIM units,  |---->| StrongARM and   |         |
     |     +-----+-----+        |puma_   |bus|  bottom-plate     |     | set-reset latch |         |
     +---in------+---[puma_csa]-+sample  |-->|  switches         |     +-----------------+         |
                   CF 9 pF  out |(gate)  |   +-------------------+                                 |
                   20 pF load   +--------+            ^ trk park topsw d9..d0     ^ strobe          |
                       ^ rst          ^ trk           |                           |                 |
                       |              |      +--------+---------------------------+------------+    |
                       +--------------+------|  puma_logic: tick counter, phases, SAR register |<---+
                                             +-----------------------------------------------+
                                               clk rst_n sync test        code[9:0] valid
```

## Results

Every figure below comes from one run: `bash .ci/run` on a fresh clone of
commit 40f7439 on 2026-12-24, on an 8-core machine, with an empty HOME and
the shared lock beside it (the spec/values.csv and command logs of
build/signoff/puma and build/signoff/puma_csa). The CSA core and the
injector are simulated from their extracted layouts (Magic, capacitance
only, the core's fingers merged as in doc/run_time.rst), the other blocks as
schematics with junction areas and estimated wire loads, and the logic in
d_cosim except in the power bench, where it runs as kit cells. signoff
prints "on the schematic" for every transistor row, because the blocks
without a layout are schematics. The model rows run the real-number model
(model/) with parameters from block simulations at the same corner, the
logic rows the RTL in Icarus, and the flow rows the routed logic.

| Row | Figure | Limit | Corners | Worst (where) | Source | Status |
|---|---|---|---|---|---|---|
| enc | ENC, .noise estimate with reset-and-sample weighting, the comparator and the pins at the decisions included | at most 4000 e | all four | 3931 e (fast_hot); 3872 e at slow_hot | transistors | met |
| enc_stretch | the same | at most 2500 e | all four | 3931 e (fast_hot) | transistors | missed (stretch) |
| settle | CSA output 150 ns after 4 pC, against its final value | at most 0.5 LSB | all four | 0.088 LSB (fast_hot) | transistors | met |
| inject | half-scale test code minus zero code, less the ideal, at the trimmed start level and half an LSB lower | within 3 LSB | all four | -0.62 LSB (slow_cold, slow_hot, fast_hot); +0.38 at typical | transistors | met |
| inject_mismatch | the same, 30 mismatch samples | within 3 LSB | typical | -0.62 LSB (20 of the 30 samples); +0.38 in the others | transistors | met |
| dnl | lowest DNL over 0 to 4 pC, 30 mismatch samples | above -0.9 LSB | slow_cold | -0.250 LSB (sample 9) | model, DAC weights from transistor benches | met |
| inl | largest absolute INL over 0 to 4 pC | within 1.5 LSB | all four | 0.48 LSB (fast_hot); 0.22, 0.21, 0.23 at typical, slow_cold, slow_hot | model with the transistor converter's error | met |
| model_agreement | model code minus transistor code for 2 pC | within 2 LSB | all four | +2 LSB (fast_hot); -1, -1 and 0 at typical, slow_cold, slow_hot | model and transistors | met |
| power | channel power while converting | at most 2.5 mW | typical | 2.35 mW | transistors, logic as kit cells | met |
| power_stretch | the same | at most 1.2 mW | typical | 2.35 mW | the same | missed (stretch) |
| channel_typical | gain error, 0 to 4 pC | within 2 % | typical | +0.06 % | transistors | met |
| channel | the same | within 15 % | all four | +11.1 % (fast_hot); -9.1 % and -9.2 % at the slow corners | transistors | met |
| stability | lower phase margin of the CSA loop | at least 60 deg | all four | 63.0 deg (fast_hot) | transistors | met |
| stability (puma_csa) | the same, in the configuration of the drawn cells | at least 60 deg | all four | 63.0 deg (fast_hot) | transistors | met |
| sample_settle | DAC bottom plates one subcycle after a step | at most 0.5 LSB | all four | 0.150 LSB (slow_cold) | transistors | met |
| logic_bench | failed checks of the logic bench around the model | 0 | once | 0 | RTL in Icarus | met |
| logic_reset | outputs unknown after reset | 0 | once | 0 | RTL in Icarus | met |
| flow_routing | violations left in the routed logic | 0 | once | 0 | stock OpenROAD flow | met |
| flow_setup | worst setup slack, slow and fast, 5 % derate | at least 0 ns | once | 0.016 ns (slow) | stock OpenROAD flow | met |
| flow_hold | worst hold slack, slow and fast, 5 % derate | at least 0 ns | once | 0.023 ns (fast, a glitch check) | stock OpenROAD flow | met |
| channel_order (own) | codes out of order, or 6 pC not at 1023 | 0 | all four | 0 | transistors | met |
| channel_memory (own) | 0 pC after 6 pC against 0 pC after 4 pC | at most 0.5 LSB | all four | 0.265 LSB (fast_hot) | transistors | met |
| adc_code_errors (own) | wrong codes 0.25 LSB either side of 256, 512, 768 | 0 | all four | 6; 5 at slow_cold | transistors, the linearity bench's converter run | open |

signoff/puma.toml ended SIGNOFF OPEN. Its failed row is adc_code_errors,
which signoff/pending lists, and its three planted faults
were caught (sample_nmos_only by sample_settle at 163 LSB, dac_group_short
by dnl at -1 LSB in all 30 samples, logic_park_late by logic_bench with
8708 failed checks). signoff/puma_csa.toml ended SIGNOFF PASS (zero DRC
errors, LVS match on the merged netlist, its stability row met at every
corner, the layout fault caught).

enc holds at every corner, with 69 e to spare at fast_hot. The bench counts
what the comparator sees at each decision: vcm behind its 10 ohm on one
input, and on the other the open top plate, which carries the noise of the
DAC's switches and of vrefp and vrefn through the plates. The comparator's
pair integrates at a low current density (768/0.13 um inputs, a 48 um tail
switch), which took fast_hot from 4085 to 3931 e (doc/failures.rst, Channel
noise with the pins counted).

inject trims vpre from a 0 pC cycle as the tester does, and converts the
zero and half-scale cycles at the trimmed start level and again half an
LSB lower, because the difference of two codes rounds with the pedestal's
place within its code. The corners gave -0.62 LSB, and +0.38 LSB at
typical, codes 32 and 445 or 446 at the trimmed level. The CSA output steps
by 412.1 (fast_hot) to 413.0 LSB (slow_cold) against the ideal 413.62 LSB,
and the converter reads the half-scale code 0 to 1.4 LSB further from the
zero code. The nine crossings of supply, temperature and process that the
locked corners leave out gave -2.62 to +1.38 LSB, with 0.38 LSB of margin
at fast_low_hot (make inject-crossings, doc/runs_outside_ci.rst).

The agree bench also converts 0 and 4 pC. The model and the transistors
gave 32 and 32 at 0 pC at every corner, and at 4 pC 860 and 860 (typical),
783 and 784 (slow_cold), 783 and 783 (slow_hot) and 952 and 950
(fast_hot). At 2 pC they gave 445 and 446, 407 and 408, 407 and 407, and
492 and 490. The model takes the converter's code-dependent error from a
transistor converter at five codes (the centres of codes 32 and 992, and a
quarter of an LSB either side of the carries 256, 512 and 768, which are
also the inputs of adc_code_errors). With the comparator's kickback
capacitor sized in the converter, it reads -5.5 (slow_hot) to +13
(fast_hot) LSB off, and rises by 1.5 to 4.5 LSB from the bottom of the
range to the top. That rise sets the inl figure: 0.48 LSB at fast_hot,
where the converter reads 8.5 LSB high at code 32 and 13 at code 992.

Rows that keep less than the 20 % margin aimed at, and why:

- model_agreement has no margin left at fast_hot, where the model gives 492
  for 2 pC and the transistors 490 (limit 2 LSB). With the comparator of
  3a5bd35 the two differed by 1 there.
- enc keeps 1.7 % at fast_hot. The CSA's own shares come to about 3500 e,
  and the comparator and the pins at the decisions to 1780 e.
- stability keeps 5 % at fast_hot, where the reset loop's margin falls as
  the load grows.
- power keeps 6 %. The CSA takes 1.88 mW of the 2.35 mW, and its current
  sets both the settling and the noise.
- flow_setup keeps 16 ps at the slow corner (kit Liberty at 125 C), and
  flow_hold 23 ps, the 0.1 ns margin of the glitch checks on csa_rst and
  dac_trk taken off (doc/design_review.rst, G1).

### Noise by source

From the same run's enc bench (electrons at the input, the decisions in uV
at the comparator's input too). The devices of the drawn core lose their
names in the extracted netlist, so the bench lists the shares of the
schematic blocks' switches and of the pins only. Noise by device, below,
lists the core's devices on the schematic.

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

Each pin's share over both phases and the decisions, in the same run:

| Pin (10 ohm source) | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| vcm | 458 | 410 | 486 | 498 |
| vrefn | 334 | 295 | 357 | 364 |
| vrefp | 11 | 10 | 12 | 12 |
| vpre | 44 | 46 | 47 | 41 |
| vtest | <1 | <1 | <1 | <1 |

At the decisions the DAC sits at the pedestal code, with bit 5 on vrefp
and every other plate on vrefn, which is why vrefp's share is small.

### Noise by device

`make noise-table` runs the same enc bench with every transistor and resistor
of the CSA core and of the injector listed. It simulates the schematic, where
the devices keep their names, while the benches of CI simulate the extracted
core. Its totals are 12 to 17 e below those above. The table is from
`make noise-table` on 2026-12-24 on the spice/ and bench/ of commit fce3d2f,
the four corners run one after another (14 minutes, beside other
simulations). Each row adds its devices' shares of both phases in
quadrature: channel, induced gate and flicker noise for a transistor, body
and end noise for a resistor, and each pin's share over both phases and the
decisions (electrons at the input).

| Source | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| input device (XM1) | 1424 | 1368 | 1532 | 1540 |
| input cascode (XM1C) | 205 | 179 | 229 | 239 |
| folding source (XMF) | 1411 | 1287 | 1516 | 1604 |
| PMOS cascode (XMCF) | 89 | 68 | 90 | 117 |
| NMOS cascode (XMCL) | 38 | 29 | 42 | 47 |
| load source (XML) | 666 | 617 | 717 | 741 |
| reset switch (XMR) | 189 | 273 | 287 | 192 |
| reset resistor (XRR) | 1356 | 1286 | 1507 | 1479 |
| reset switch driver | 240 | 211 | 248 | 270 |
| folding source gate filter (XRPF) | 346 | 272 | 347 | 479 |
| load source gate filter (XRNF) | 171 | 138 | 166 | 228 |
| fold reference filter (XRFRF) | 131 | 81 | 129 | 274 |
| input cascode gate filter (XRICF) | 231 | 161 | 228 | 349 |
| bottom booster reference filter (XRBF) | 63 | 46 | 86 | 113 |
| top booster | 564 | 424 | 655 | 936 |
| bottom booster | 652 | 575 | 1037 | 905 |
| bias mirrors and reference resistors | 408 | 341 | 566 | 579 |
| injector vss switch (XMSG) | 84 | 87 | 105 | 91 |
| injector vpre switch (XMSPN, XMSPP) | 138 | 182 | 209 | 124 |
| injector vtest switch (XMSTN, XMSTP) | <1 | <1 | 1 | 3 |
| injector gate logic and delays | 1 | 1 | 2 | 2 |
| DAC top switch | 865 | 991 | 1090 | 833 |
| sampling gate | 617 | 529 | 663 | 664 |
| reset switch's slow noise | 399 | 443 | 509 | 374 |
| comparator and DAC switches at the decisions | 1436 | 1237 | 1566 | 1690 |
| vcm pin | 458 | 410 | 486 | 498 |
| vrefp pin | 11 | 10 | 12 | 12 |
| vrefn pin | 334 | 295 | 358 | 364 |
| vpre pin | 44 | 46 | 48 | 41 |
| vtest pin | <1 | <1 | <1 | <1 |
| other devices | 591 | 528 | 641 | 660 |
| total | 3410 | 3168 | 3855 | 3919 |

The rows add in quadrature to the bench's total, and the other devices row
is the rest of it. An earlier copy of the deck (at 501c233) that printed
every noise part at typical put most of that rest in the DAC's bottom-plate
switches during amplification (about 500 e) and the 55 mOhm series resistor
of the kit's cap_cmim model (about 200 e, at reset), beside the vcm source,
which has a row of its own now. The transistors' gate-resistance and
junction parts, which the rows leave out, are there too, and add about 3 e
to the input device.

### Power by block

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

The power bench measures each block through its own supply ammeter, at
typical over one converting cycle.

### Channel at typical

At typical the channel bench converted 0 pC for the trim (code 69), then
gave codes 860, 32, 446, 1023 and 32 for 4, 0, 2, 6 and 0 pC, plotted below
by tools/plot_channel.py from the same run's waveforms. The trim moved vpre
so that the pedestal landed on code 32.

![CSA output and codes at typical](doc/channel_typical.png)

### Run time

The run took 64.8 minutes on 8 cores. Its two signoff runs counted 24,311 s
of user and 172 s of system CPU time, 408 CPU-minutes, and ngspice's
analysis time and the command benches' CPU time (tools/cpu_time.py) came to
405 minutes: inject's 34 runs 198, agree 62, channel 46, dnl's 60 runs (30
of them the planted DAC fault) 42, linearity 28, and the rest under 8 each.
No two-core run was made of this commit. At 408 CPU-minutes it can't take
less than 204 minutes on two cores, so it misses the 100 minutes on two
cores and the 180 CPU-minutes asked of CI (ci_time in signoff/pending,
doc/failures.rst, CI time), and on a two-core CI machine it would not end
within CI's 120 minutes. doc/run_time.rst shows where the time goes, and
measures one more saving that is not taken yet: no conversion of the
meaningless sample after rst_n.

Every row not met yet, and every part of the specification not built yet, is
listed with its reason in [signoff/pending](signoff/pending), which CI prints.
The runs outside CI (crossings, pedestal drift, references through a package,
the routed logic's delays and its gate-level simulation) are in
doc/runs_outside_ci.rst, and what they left open is in the pending list
too.

## Tools

The project needs the `signoff` command installed on the machine, which runs
the benches at the corners of the locked limits (signoff/puma.limits.toml and
signoff/puma_csa.limits.toml), checks the drawn cells' DRC and LVS, and judges
every figure. Only a last line of `SIGNOFF PASS` is signed off. While rows stay
open in signoff/pending, the verdict of signoff/puma.toml is `SIGNOFF OPEN` at
best.

It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with
read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic and
KLayout, and the IHP SG13G2 PDK under `$PDK_ROOT`.
Python packages (pytest, matplotlib) are installed into build/venv by
`.ci/install`.

## Getting started

On a fresh machine, from the repository root:

```
make demo        # the channel trims, then converts 4, 0, 2, 6 and 0 pC at typical; build/channel_typical.png
make test        # tests of the measurement code, the trim and the logic
make logic-bench # the logic inside the channel model, against the tick table
make flow        # the logic through the stock OpenROAD flow, with its slack
make plots       # the datasheet's plots, from the runs named in doc/datasheet.md
make layout      # GDS of the drawn cells in build/layout
make noise-table # enc with every device of the CSA core and the injector listed, on the schematic
make crossings   # each block's shortest bench at the corners of bench/crossings.toml
make drift       # pedestal drift with vpre trimmed at typical
make package     # the adc bench through a package model, bare and with the test chip network
make routed-delays # channel, adc and inject with the routed logic's delays at the slow corners
make gate-level  # the routed logic in Icarus with its SDF at slow and fast, glitches counted
```

The first two targets install what they need first. The last six are runs
outside CI, recorded in doc/runs_outside_ci.rst. CI runs `.ci/run`, which
builds everything, runs `signoff run` on each configuration in signoff/,
prints signoff/pending and the CPU time of each bench, and then runs
`make test`.

The kit is taken from `$PDK_ROOT/ihp-sg13g2`, and PDK_ROOT defaults to
/opt/pdk when it is not set. `make build` first checks that the kit's Magic
rcfile, ngspice models and standard cells are there, and names the missing
path and PDK_ROOT if they are not (`make kit` runs the check alone).

`make demo` runs the channel bench on one core. Two runs took 7.4 and 7.8
minutes on an 8-core machine that other simulations were sharing. While it
runs, it prints a line for each code that the logic puts out, with its
simulated time, and the trim's code and vpre after the 0 pC cycle. The first
code, at 117.6 ns, comes from the partial cycle after reset and is not valid.
The codes after it are those of the channel bench at typical in the CI run
of the Results (the run times above are of the demo on an earlier commit):

| Cycle | Charge | Code |
|---|---|---|
| 0 (trim) | 0 pC | 80 |
| 1 | 4 pC | 859 |
| 2 | 0 pC | 33 |
| 3 | 2 pC | 445 |
| 4 | 6 pC | 1023 |
| 5 | 0 pC | 32 |

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block (puma_csa_core is the drawn core, puma_csa adds its load), and puma_channel, which joins them with the logic |
| layout/ | Magic Tcl scripts that draw puma_csa_core and puma_injector from the kit's generators |
| rtl/ | the SAR logic and its single-vector wrapper for d_cosim |
| model/ | the real-number model of the channel (CSA and precharger, converter, the logic of rtl/) and the cycle driver of the model benches |
| flow/ | the stock OpenROAD flow's configuration, constraints and corner timing for the logic |
| bench/ | ngspice decks, one for each transistor row, measure.py, which reads their waveforms, model_bench.py, which makes the model's parameters and runs it, and the configurations of the runs outside CI |
| signoff/ | puma.toml (benches, cells, own rows, faults), puma_csa.toml (the drawn cells and the CSA loop on them), the locked limits and the pending list |
| tests/ | pytest tests of the project's own code, the logic's Icarus testbenches, cases and planted faults |
| tools/ | synthesis script, netlist writer, finger merge of the extracted core, noise table by device, the demo's progress lines, plotting and CPU report |
| doc/ | datasheet, architecture, design review, design failures, layout, run time, tester procedure and the runs outside CI |
