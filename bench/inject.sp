puma-charge test mode: zero and half-scale injection
.include spice/puma_channel.spice
.include spice/puma_logic_cosim.spice
.include bench/sources.inc

* test mode from tick 0 of cycle 0; vtest steps to 0.5 V in tick 24 of cycle 0,
* while the plate sits at vpre, so cycle 0 injects nothing and cycle 1 injects 2 pC
vtestmode test_source 0 pwl(0 0 5n 0 {5n+tedge} {vddd})
rtestmode test_source test 50
.param tvtest={t0+24*tclk}
vvtest vtest_source 0 pwl(0 0 {tvtest} 0 {tvtest+1n} 0.5)
rvtest vtest_source vtest 10

cpad in 0 40p

xchannel in vpre vtest vrefp vrefn vcm ibias clk rst_n sync test
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdda vddd 0 puma_channel

.save v(in) v(clk) v(valid) v(vddd) v(xchannel.xblocks.out)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* codes of cycles 0 and 1 at tick 11 of cycles 1 and 2
* The figure is a difference of two codes, so vpre keeps the operating point's
* guess, and the 0 pC code is printed as the pedestal. The 30 mismatch samples
* make this the longest row of CI, which a trim cycle would lengthen by half.
* (steps up to 0.5 ns, not the default 0.1 ns tstep: doc/run_time.rst)
.control
stop when time > 1n
tran 0.1n 750n 0 0.5n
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
