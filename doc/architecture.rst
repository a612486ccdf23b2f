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
CSA output load            16 pF of cap_cmim plus the DAC
ADC window                 vrefn 0.25 V to vrefp 0.80 V, 1 LSB = 0.537 mV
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
