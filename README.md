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
with no particle source.

The circuits are hand-written SPICE on the PDK's sg13_lv devices, rhigh, rppd
and cap_cmim, and the logic is SystemVerilog. The CSA core and the injector are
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
commit ed6f2dd on 2026-12-22 (the spec/values.csv of build/signoff/puma and
build/signoff/puma_csa). The CSA core and the injector are simulated from
their extracted layouts (Magic, capacitance only), the other blocks as
schematics with junction areas and estimated wire loads, and the logic in
d_cosim except in the power bench, where it runs as kit cells.

| Row | Figure | Limit | Corners | Worst (where) | Status |
|---|---|---|---|---|---|
| enc | ENC, .noise estimate with reset-and-sample weighting, comparator included | at most 4000 e | all four | 3995 e (fast_hot) | met |
| enc_stretch | the same | at most 2500 e | all four | 3995 e (fast_hot) | missed (stretch) |
| settle | CSA output 150 ns after 4 pC, against its final value | at most 0.5 LSB | all four | 0.088 LSB (fast_hot) | met |
| inject | half-scale test code minus zero code, less the ideal | within 3 LSB | all four | -2.62 LSB (fast_hot) | met |
| inject_mismatch | the same, 30 mismatch samples | within 3 LSB | typical | -2.62 LSB (samples 10, 12, 16) | met |
| power | channel power while converting | at most 2.5 mW | typical | 2.30 mW | met |
| power_stretch | the same | at most 1.2 mW | typical | 2.30 mW | missed (stretch) |
| channel_typical | gain error, 0 to 4 pC | within 2 % | typical | -0.30 % | met |
| channel | the same | within 15 % | all four | +10.6 % (fast_hot); slow_hot gave no value | not measured at slow_hot |
| stability | lower phase margin of the CSA loop | at least 60 deg | all four | 63.0 deg (fast_hot) | met |
| stability (puma_csa) | the same, in the configuration of the drawn cells | at least 60 deg | all four | 63.0 deg (fast_hot) | met |
| sample_settle | DAC bottom plates one subcycle after a step | at most 0.5 LSB | all four | 0.128 LSB (slow_cold) | met |
| channel_memory (own) | 0 pC after 6 pC against 0 pC after 4 pC | at most 0.5 LSB | all four | 0.204 LSB (fast_hot); slow_hot gave no value | not measured at slow_hot |
| channel_order (own) | codes out of order, or 6 pC not at 1023 | 0 | all four | 0; slow_hot gave no value | not measured at slow_hot |
| adc_code_errors (own) | wrong codes 0.25 LSB either side of 256, 512, 768 | 0 | all four | 6 at every corner, codes 12 (slow_hot) to 27 (fast_hot) LSB high | open |
| dnl, inl, model_agreement | on the real-number model | | | | not built |
| logic_bench, logic_reset, flow_routing, flow_setup, flow_hold | logic bench and flow | | | | not built |

Rows that keep less than the 20 % margin aimed at, and why:

- enc keeps 5 e at fast_hot and 80 e at slow_hot. The CSA's load sets both
  the noise and the recovery from a 6 pC overload, and at 24 pF the memory
  row failed (doc/failures.rst, channel noise, attempts 3 and 4). The
  comparator's share (1360 to 1900 e) is bought with its decision time,
  which leaves the SAR loop 0.46 ns at slow_cold.
- inject is -2.62 LSB at fast_hot (codes 96 and 507) and in three of the
  30 mismatch samples. The comparator's kickback moves low codes against
  middle ones, and the codes are whole numbers, so one code either way moves
  the figure by 1 LSB.
- stability keeps 5 % at fast_hot, where the reset loop's margin falls as
  the load grows.
- power keeps 8 %. The CSA takes 1.88 mW of the 2.30 mW, and its current
  sets both the settling and the noise.

### Noise by source

From the same run's enc bench (electrons at the input, the comparator in uV
at its input too). The devices of the drawn core lose their names in the
extracted netlist, so the bench lists the shares of the schematic blocks'
switches only. `make noise-table` lists the core's devices on the schematic;
it was not run on this design.

| Share | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| charge frozen at reset release | 1932 | 1753 | 2143 | 2307 |
| amplification, sampled on the DAC | 2361 | 2276 | 2732 | 2624 |
| of which the DAC top switch | 806 | 981 | 1079 | 761 |
| of which the sampling gate | 577 | 507 | 640 | 616 |
| reset switch's slow noise | 399 | 443 | 509 | 374 |
| comparator | 1615 (24.6 uV) | 1360 (19.1 uV) | 1748 (24.6 uV) | 1901 (31.6 uV) |
| total | 3475 | 3209 | 3920 | 3995 |

### Power by block

| Block | Power (mW) |
|---|---|
| CSA (vdda and its reset driver) | 1.881 |
| comparator | 0.270 |
| logic (160 kit cells) | 0.103 |
| DAC drivers | 0.029 |
| references and level pins | 0.008 |
| sampling gate | 0.003 |
| injector | 0.002 |
| total | 2.296 |

The power bench measures each block through its own supply ammeter, at
typical over one converting cycle.

### Channel at typical

At typical the channel bench converted 0 pC for the trim (code 85), then
gave codes 858, 33, 445, 1023 and 33 for 4, 0, 2, 6 and 0 pC, plotted below
by tools/plot_channel.py from the same run's waveforms. The trim moved vpre
so that the pedestal landed on code 33.

![CSA output and codes at typical](doc/channel_typical.png)

In that run the channel bench stopped at slow_hot on a time step of
6e-22 s at 66 ns, in cycle 0, so its trim read code 0 and signoff voided the
run, and signoff/puma.toml ended SIGNOFF FAIL on that one run. The channel
deck was changed after the run (doc/failures.rst, channel at slow_hot); the
channel figures above are those of the other three corners.
signoff/puma_csa.toml ended SIGNOFF PASS (zero DRC errors, LVS match, its
stability row met at every corner, the layout fault caught).

The run took 60 minutes on 8 cores shared with other simulations, and the
benches 396 core-minutes of analysis by tools/cpu_time.py, inject's 34 runs
alone 278 of them. That is well over the 200 core-minutes the project aims
at. The extracted CSA core is the main cause: Magic writes each finger as its
own device, 339 transistors against 34 in the schematic, and device
evaluation takes 85 % of a transient (doc/run_time.rst).

Every row not met yet, and every part of the specification not built yet, is
listed with its reason in [signoff/pending](signoff/pending), which CI prints.
The runs outside CI (crossings, pedestal drift, references through a package)
are in doc/runs_outside_ci.rst, and what they left open is in the pending list
too.

## Tools

The project needs the `signoff` command installed on the machine, which runs
the benches at the corners of the locked limits (signoff/puma.limits.toml and
signoff/puma_csa.limits.toml), checks the drawn cells' DRC and LVS, and judges
every figure. Only a last line of `SIGNOFF PASS` is signed off. While rows stay
open in signoff/pending, the verdict of signoff/puma.toml is `SIGNOFF OPEN` at
best.

It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with
read_slang, Magic and KLayout, and the IHP SG13G2 PDK under `$PDK_ROOT`.
Python packages (pytest, matplotlib) are installed into build/venv by
`.ci/install`.

## Getting started

On a fresh machine, from the repository root:

```
make demo        # the channel trims, then converts 4, 0, 2, 6 and 0 pC at typical; build/channel_typical.png
make test        # tests of the measurement code, the trim and the logic
make layout      # GDS of the drawn cells in build/layout
make noise-table # enc with the CSA core's devices listed, on the schematic
make crossings   # each block's shortest bench at the corners of bench/crossings.toml
make drift       # pedestal drift with vpre trimmed at typical
make package     # the adc bench with its references through a package model
```

The first two targets install what they need first. The last four are runs
outside CI, recorded in doc/runs_outside_ci.rst. CI runs `.ci/run`, which
builds everything, runs `signoff run` on each configuration in signoff/,
prints signoff/pending and the CPU time of each bench, and then runs
`make test`.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block (puma_csa_core is the drawn core, puma_csa adds its load), and puma_channel, which joins them with the logic |
| layout/ | Magic Tcl scripts that draw puma_csa_core and puma_injector from the kit's generators |
| rtl/ | the SAR logic and its single-vector wrapper for d_cosim |
| bench/ | ngspice decks, one for each transistor row, measure.py, which reads their waveforms, and the configurations of the runs outside CI |
| signoff/ | puma.toml (benches, cells, own rows, faults), puma_csa.toml (the drawn cells and the CSA loop on them), the locked limits and the pending list |
| tests/ | pytest tests of the project's own code, the logic's Icarus testbench, cases and planted faults |
| tools/ | synthesis script, netlist writer, plotting and CPU report |
| doc/ | architecture, design review, design failures, layout, run time, tester procedure and the runs outside CI |
