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

The circuits are hand-written SPICE on the PDK's sg13_lv devices and cap_cmim,
the logic is SystemVerilog, and nothing is drawn yet.

```
            vpre  vtest                       vrefp vrefn vcm
              |     |                             |     |    |
           +--+-----+--+                     +----+-----+----+---+     +-----------------+
   pad --->| injector  |                     |   puma_dac        | top | puma_comparator |-- cmp --+
   40 pF   |  Cinj 4 pF|        +--------+   |  1024 MIM units,  |---->| StrongARM and   |         |
     |     +-----+-----+        |puma_   |bus|  bottom-plate     |     | set-reset latch |         |
     +---in------+---[puma_csa]-+sample  |-->|  switches         |     +-----------------+         |
                   CF 9 pF  out |(gate)  |   +-------------------+                                 |
                   16 pF load   +--------+            ^ trk park topsw d9..d0     ^ strobe          |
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

RESULTS_TABLE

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
