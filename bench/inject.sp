puma-charge test mode: zero and half-scale injection
.include spice/puma_channel.spice
.include spice/puma_logic_cosim.spice
.include bench/sources.inc

* test mode from tick 0 of cycle 0
* Cycle 0 trims vpre from its 0 pC code. Cycles 1 and 2 inject nothing and 2 pC at
* the trimmed start level, and cycles 3 and 4 again, half an LSB lower, because a
* code difference turns on where the pedestal sits within its code. vtest moves in
* tick 24, while the plate sits at vpre.
vtestmode test_source 0 pwl(0 0 5n 0 {5n+tedge} {vddd})
rtestmode test_source test 50
.param tv1={t0+cycle+24*tclk} tv2={t0+2*cycle+24*tclk} tv3={t0+3*cycle+24*tclk}
vvtest vtest_source 0 pwl(0 0 {tv1} 0 {tv1+1n} 0.5 {tv2} 0.5 {tv2+1n} 0 {tv3} 0 {tv3+1n} 0.5)
rvtest vtest_source vtest 10

cpad in 0 40p

* rshunt puts 1 TOhm from every node to ground. Without it the time step collapsed at
* vrefp in a bit trial of the last cycle of mismatch sample 13 at typical.
.option rshunt=1e12

xchannel in vpre vtest vrefp vrefn vcm ibias clk rst_n sync test
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdda vddd 0 puma_channel

.save v(in) v(clk) v(valid) v(vddd) v(xchannel.xblocks.out)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* codes of cycles 0 to 4 at tick 11 of cycles 1 to 5; the start level moves down
* in tick 4 of cycle 3
* (steps up to 0.5 ns, not the default 0.1 ns tstep: doc/run_time.rst)
.control
set code_trim
set start_step_at = 975n
stop when time > 1n
tran 0.1n 1675n 0 0.5n
.endc
.include bench/trim.inc
.control
linearize
let out = v(xchannel.xblocks.out)
set wr_singlescale
set wr_vecnames
wrdata inject.dat v(clk) v(valid) v(vddd) out v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
rusage time
.endc
.end
