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

Every figure below comes from one run: `taskset -c 0,1 bash .ci/run` on a
fresh clone of commit 2c14b28 on 2026-12-23, on two cores, with an empty
HOME and the shared lock beside it (the spec/values.csv and command logs of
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
| enc | ENC, .noise estimate with reset-and-sample weighting, comparator included | at most 4000 e | all four | 3995 e (fast_hot) | transistors | met |
| enc_stretch | the same | at most 2500 e | all four | 3995 e (fast_hot) | transistors | missed (stretch) |
| settle | CSA output 150 ns after 4 pC, against its final value | at most 0.5 LSB | all four | 0.088 LSB (fast_hot) | transistors | met |
| inject | half-scale test code minus zero code, less the ideal | within 3 LSB | all four | -2.62 LSB (fast_hot) | transistors | met |
| inject_mismatch | the same, 30 mismatch samples | within 3 LSB | typical | -1.62 LSB (every sample) | transistors | met |
| dnl | lowest DNL over 0 to 4 pC, 30 mismatch samples | above -0.9 LSB | slow_cold | -0.313 LSB (sample 9) | model, DAC weights from transistor benches | met |
| inl | largest absolute INL over 0 to 4 pC | within 1.5 LSB | all four | 1.13 LSB (fast_hot); 0.65, 0.26, 0.51 at typical, slow_cold, slow_hot | model with the transistor converter's error | met |
| model_agreement | model code minus transistor code for 2 pC | within 2 LSB | all four | -1 LSB (fast_hot); 0 at the other three | model and transistors | met |
| power | channel power while converting | at most 2.5 mW | typical | 2.30 mW | transistors, logic as kit cells | met |
| power_stretch | the same | at most 1.2 mW | typical | 2.30 mW | the same | missed (stretch) |
| channel_typical | gain error, 0 to 4 pC | within 2 % | typical | -0.30 % | transistors | met |
| channel | the same | within 15 % | all four | +10.6 % (fast_hot); -9.4 % and -9.6 % at the slow corners | transistors | met |
| stability | lower phase margin of the CSA loop | at least 60 deg | all four | 63.0 deg (fast_hot) | transistors | met |
| stability (puma_csa) | the same, in the configuration of the drawn cells | at least 60 deg | all four | 63.0 deg (fast_hot) | transistors | met |
| sample_settle | DAC bottom plates one subcycle after a step | at most 0.5 LSB | all four | 0.128 LSB (slow_cold) | transistors | met |
| logic_bench | failed checks of the logic bench around the model | 0 | once | 0 | RTL in Icarus | met |
| logic_reset | outputs unknown after reset | 0 | once | 0 | RTL in Icarus | met |
| flow_routing | violations left in the routed logic | 0 | once | 0 | stock OpenROAD flow | met |
| flow_setup | worst setup slack, slow and fast, 5 % derate | at least 0 ns | once | 0.016 ns (slow) | stock OpenROAD flow | met |
| flow_hold | worst hold slack, slow and fast, 5 % derate | at least 0 ns | once | 0.023 ns (fast, a glitch check) | stock OpenROAD flow | met |
| channel_order (own) | codes out of order, or 6 pC not at 1023 | 0 | all four | 0 | transistors | met |
| channel_memory (own) | 0 pC after 6 pC against 0 pC after 4 pC | at most 0.5 LSB | all four | 0.202 LSB (fast_hot) | transistors | met |
| adc_code_errors (own) | wrong codes 0.25 LSB either side of 256, 512, 768 | 0 | all four | 6 at every corner | transistors, the linearity bench's converter run | open |

signoff/puma.toml ended SIGNOFF OPEN, with adc_code_errors as its only
failed row, which signoff/pending lists, and its three planted faults
caught (sample_nmos_only by sample_settle at 163 LSB, dac_group_short by
dnl at -1 LSB in all 30 samples, logic_park_late by logic_bench
with 8708 failed checks). Every figure in the table is that of the run at
1000bfa to the digits given, but inl at slow_hot (0.506 against 0.505 LSB),
and inl moved by at most 0.002 LSB at any corner with the converter table's
new inputs. signoff/puma_csa.toml ended
SIGNOFF PASS (zero DRC errors, LVS match on the merged netlist, its
stability row met at every corner, the layout fault caught).

The agree bench also converts 0 and 4 pC. The model and the transistors
gave 33 and 33 at 0 pC at typical and 32 and 33 at the other corners, and
at 4 pC 858 and 858 (typical), 782 and 783 (slow_cold), 781 and 781
(slow_hot) and 948 and 948 (fast_hot). At 2 pC they gave 444 and 444, 407
and 407, 406 and 406, and 488 and 489. The model takes the converter's
code-dependent error from a transistor converter at five codes (the centres
of codes 32 and 992, and a quarter of an LSB either side of the carries 256,
512 and 768, which are also the inputs of adc_code_errors). It reads 13 to
28 LSB high and bows by 0.5 to 2 LSB between the middle and the ends of the
range. That bow sets the inl figure: 1.13 LSB at
fast_hot, where the converter reads 26.5 LSB high at code 512 and 28.5 at
code 992. An earlier table with one conversion a code put it at 1.52 LSB
(doc/failures.rst, INL with the converter's error).

Rows that keep less than the 20 % margin aimed at, and why:

- enc keeps 5 e at fast_hot and 80 e at slow_hot. The CSA's load sets both
  the noise and the recovery from a 6 pC overload, and at 24 pF the memory
  row failed (doc/failures.rst, channel noise, attempts 3 and 4). The
  comparator's share (1360 to 1900 e) is bought with its decision time,
  which leaves the SAR loop 0.46 ns at slow_cold.
- inject is -2.62 LSB at fast_hot (codes 96 and 507). The comparator's
  kickback moves low codes against middle ones, and the codes are whole
  numbers, so one code either way moves the figure by 1 LSB.
- inl keeps 25 % at fast_hot, set by the converter's bow, which the
  table gives to the nearest half LSB.
- stability keeps 5 % at fast_hot, where the reset loop's margin falls as
  the load grows.
- power keeps 8 %. The CSA takes 1.88 mW of the 2.30 mW, and its current
  sets both the settling and the noise.
- flow_setup keeps 16 ps at the slow corner (kit Liberty at 125 C), and
  flow_hold 23 ps, the 0.1 ns margin of the glitch checks on csa_rst and
  dac_trk taken off (doc/design_review.rst, G1).

### Noise by source

From the same run's enc bench (electrons at the input, the comparator in uV
at its input too). The devices of the drawn core lose their names in the
extracted netlist, so the bench lists the shares of the schematic blocks'
switches only. Noise by device, below, lists the core's devices on the
schematic.

| Share | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| charge frozen at reset release | 1932 | 1753 | 2143 | 2307 |
| amplification, sampled on the DAC | 2361 | 2276 | 2732 | 2624 |
| of which the DAC top switch | 806 | 981 | 1079 | 761 |
| of which the sampling gate | 577 | 507 | 640 | 616 |
| reset switch's slow noise | 399 | 443 | 509 | 374 |
| comparator | 1615 (24.6 uV) | 1360 (19.1 uV) | 1748 (24.6 uV) | 1901 (31.6 uV) |
| total | 3475 | 3209 | 3920 | 3995 |

### Noise by device

`make noise-table` runs the same enc bench with every transistor and resistor
of the CSA core and of the injector listed. It simulates the schematic, where
the devices keep their names, while the benches of CI simulate the extracted
core. Its totals are 11 to 18 e below those above. The table is from
`make noise-table` at commit 501c233 on 2026-12-23, the four corners run one
after another (7.4 minutes). Each row adds its devices' shares of both phases
in quadrature: channel, induced gate and flicker noise for a transistor, body
and end noise for a resistor (electrons at the input).

| Source | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| input device (XM1) | 1426 | 1371 | 1534 | 1542 |
| input cascode (XM1C) | 206 | 180 | 230 | 239 |
| folding source (XMF) | 1413 | 1290 | 1519 | 1606 |
| PMOS cascode (XMCF) | 88 | 68 | 89 | 116 |
| NMOS cascode (XMCL) | 37 | 29 | 42 | 46 |
| load source (XML) | 667 | 618 | 718 | 742 |
| reset switch (XMR) | 189 | 273 | 287 | 192 |
| reset resistor (XRR) | 1356 | 1286 | 1507 | 1479 |
| reset switch driver | 240 | 211 | 248 | 270 |
| folding source gate filter (XRPF) | 346 | 272 | 347 | 479 |
| load source gate filter (XRNF) | 171 | 138 | 166 | 228 |
| fold reference filter (XRFRF) | 131 | 81 | 129 | 274 |
| input cascode gate filter (XRICF) | 231 | 161 | 228 | 349 |
| bottom booster reference filter (XRBF) | 63 | 46 | 86 | 113 |
| top booster | 565 | 425 | 656 | 938 |
| bottom booster | 654 | 576 | 1040 | 907 |
| bias mirrors and reference resistors | 409 | 342 | 567 | 579 |
| injector vss switch (XMSG) | 84 | 87 | 105 | 91 |
| injector vpre switch (XMSPN, XMSPP) | 138 | 182 | 210 | 124 |
| injector vtest switch (XMSTN, XMSTP) | <1 | <1 | 1 | 2 |
| injector gate logic and delays | 1 | 1 | 1 | 1 |
| DAC top switch | 806 | 981 | 1079 | 760 |
| sampling gate | 576 | 506 | 639 | 615 |
| reset switch's slow noise | 399 | 443 | 509 | 374 |
| comparator | 1615 | 1360 | 1748 | 1901 |
| other devices | 776 | 642 | 761 | 856 |
| total | 3460 | 3195 | 3902 | 3984 |

The rows add in quadrature to the bench's total. The other devices row is
the rest of it, and a copy of the deck that printed every noise part at
typical put most of that in the bench's 10 ohm vcm source during
amplification (about 750 e), the DAC's bottom-plate switches (about 500 e)
and the 55 mOhm series resistor of the kit's cap_cmim model (about 200 e, at
reset). The transistors' gate-resistance and junction parts, which the rows
leave out, are there too, and add about 3 e to the input device.

### Power by block

| Block | Power (mW) |
|---|---|
| CSA (vdda and its reset driver) | 1.881 |
| comparator | 0.269 |
| logic (160 kit cells) | 0.105 |
| DAC drivers | 0.029 |
| references and level pins | 0.008 |
| sampling gate | 0.003 |
| injector | 0.002 |
| total | 2.298 |

The power bench measures each block through its own supply ammeter, at
typical over one converting cycle.

### Channel at typical

At typical the channel bench converted 0 pC for the trim (code 85), then
gave codes 858, 33, 444, 1023 and 33 for 4, 0, 2, 6 and 0 pC, plotted below
by tools/plot_channel.py from the same run's waveforms. The trim moved vpre
so that the pedestal landed on code 33.

![CSA output and codes at typical](doc/channel_typical.png)

### Run time

The run took 151 minutes on two cores (2:30:57) and 283 CPU-minutes in all.
ngspice's analysis time and the command benches' CPU time
(tools/cpu_time.py) came to 280 minutes: inject's 34 runs 124, agree 46,
dnl's 60 runs (30 of them the planted DAC fault) 32, channel 29, linearity
26, and the rest under 7 each. The adc bench no longer runs in CI, since
the linearity bench's converter run converts its inputs. The same decks ran
10 to 15 % slower than in the run at 1000bfa (inject 124 against 111
minutes), which took 47.2 minutes on 8 cores and 291 CPU-minutes, so the
changes of this pass (the adc bench and about a third of each dnl run) are
masked by the machine's speed. The run misses the 100 minutes on two cores
and the 180 CPU-minutes asked of CI (ci_time in signoff/pending,
doc/failures.rst, CI time), and on a two-core CI machine it would not end
within CI's 120 minutes. doc/run_time.rst shows where the time goes, and
measures one more saving that is not taken yet: no conversion of the
meaningless sample after rst_n, about a fifth of inject.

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
The codes after it are these:

| Cycle | Charge | Code |
|---|---|---|
| 0 (trim) | 0 pC | 85 |
| 1 | 4 pC | 858 |
| 2 | 0 pC | 33 |
| 3 | 2 pC | 444 |
| 4 | 6 pC | 1023 |
| 5 | 0 pC | 33 |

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
