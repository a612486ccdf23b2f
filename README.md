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

Figures are on transistors (schematic with junction areas and estimated wire
loads) unless the row says otherwise. The run that made every figure below is
named under the table.

| Row | Figure | Limit | Corners | Worst (where) | Netlist | Status |
|---|---|---|---|---|---|---|
| enc | ENC, .noise estimate with reset-and-sample weighting | at most 4000 e | all four | 3831 e (fast_hot) | schematic | met |
| enc_stretch | the same | at most 2500 e | all four | 3831 e (fast_hot) | schematic | missed (stretch) |
| settle | CSA output 150 ns after 4 pC, against its final value | at most 0.5 LSB | all four | 0.042 LSB (fast_hot) | schematic | met |
| inject | half-scale test code minus zero code, less the ideal | within 3 LSB | all four | -1.62 LSB (typical, fast_hot) | schematic | met |
| inject_mismatch | the same, 30 mismatch samples | within 3 LSB | typical | -2.62 LSB (sample 10) | schematic | met |
| power | channel power while converting | at most 2.5 mW | typical | 2.26 mW | schematic, logic as kit cells | met |
| power_stretch | the same | at most 1.2 mW | typical | 2.26 mW | schematic | missed (stretch) |
| channel_typical | gain error, 0 to 4 pC | within 2 % | typical | -0.18 % | schematic, logic in d_cosim | met |
| channel | the same | within 15 % | all four | 10.9 % (fast_hot) | schematic, logic in d_cosim | met |
| stability | lower phase margin of the CSA loop | at least 60 deg | all four | 64.0 deg (fast_hot) | schematic | met |
| sample_settle | DAC bottom plates one subcycle after a step | at most 0.5 LSB | all four | 0.127 LSB (slow_cold) | schematic | met |
| channel_memory (own) | 0 pC after 6 pC against 0 pC after 4 pC | at most 0.5 LSB | all four | 0.040 LSB (slow_hot) | schematic | met |
| channel_order (own) | codes out of order, or 6 pC not at 1023 | 0 | all four | 0 | schematic | met |
| adc_code_errors (own) | wrong codes 0.25 LSB either side of 256, 512, 768 | 0 | all four | 6 (every corner) | schematic | open |
| dnl, inl, model_agreement | on the real-number model | | | | model | not built |
| logic_bench, logic_reset, flow_routing, flow_setup, flow_hold | logic bench and flow | | | | | not built |

Every figure above comes from one run, `signoff run signoff/puma.toml` on
2026-12-21 at commit cc573f5 (its spec/values.csv). The channel_order row was
added after that run, and its figure, order_errors, was printed by the same
run. At typical the channel gave codes 899, 73, 485, 1023 and 73 for 4, 0, 2,
6 and 0 pC, plotted below by tools/plot_channel.py from the same run's
waveforms.

![CSA output and codes at typical](doc/channel_typical.png)

The pedestal sits near code 73 rather than 32, because the trim
from the reset operating point does not see the reset switch's charge at
release (see signoff/pending).

That run took 21 minutes on 8 cores and 141 CPU-minutes of analysis in all,
the fault's reruns included (tools/cpu_time.py on its logs). The longest
whole-channel transient, channel, took 344 s on one core, and power with the
logic as kit cells 381 s.

Every row not met yet, and every part of the specification not built yet, is
listed with its reason in [signoff/pending](signoff/pending), which CI prints.

## Tools

The project needs the `signoff` command installed on the machine, which runs
the benches at the corners of the locked limits (signoff/puma.limits.toml) and
judges every figure. Only a last line of `SIGNOFF PASS` is signed off. While
rows stay open in signoff/pending, the verdict is `SIGNOFF OPEN` at best.

It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with
read_slang, and the IHP SG13G2 PDK under `$PDK_ROOT`. Python packages (pytest,
matplotlib) are installed into build/venv by `.ci/install`.

## Getting started

On a fresh machine, from the repository root:

```
make demo    # the channel converts 4, 0, 2, 6 and 0 pC at typical; codes and build/channel_typical.png
make test    # tests of the measurement code, the trim and the logic
```

Both targets install what they need first. CI runs `.ci/run`, which builds
everything, runs `signoff run` on each configuration in signoff/, prints
signoff/pending and the CPU time of each bench, and then runs `make test`.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and puma_channel, which joins them with the logic |
| rtl/ | the SAR logic and its single-vector wrapper for d_cosim |
| bench/ | ngspice decks, one for each transistor row, and measure.py, which reads their waveforms |
| signoff/ | puma.toml (benches, cells, own rows, faults), the locked limits and the pending list |
| tests/ | pytest tests of the project's own code, the logic's Icarus testbench, cases and planted faults |
| tools/ | synthesis script, netlist writer, plotting and CPU report |
| doc/ | architecture, design review table and design failures |
