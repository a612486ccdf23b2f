puma-charge channel converting 4, 0, 2, 6 and 0 pC
.include spice/puma_channel.spice
.include spice/puma_logic_cosim.spice

.include bench/sources.inc

vvtest vtest_source 0 0
rvtest vtest_source vtest 10
vtestmode test_source 0 0
rtestmode test_source test 50

* detector: 40 pF pad, charge drawn out of the input in 10 ns, 4 ns after tick 16;
* cycle 0 converts 0 pC for the trim, the pulses start in cycle 1
.param tp0={t0+cycle+16*tclk+4n} q1=4p q2=0 q3=2p q4=6p q5=0
.param tp1={tp0+cycle} tp2={tp0+2*cycle} tp3={tp0+3*cycle} tp4={tp0+4*cycle}
cpad in 0 40p
ipad in 0 pwl(0 0
+ {tp0} 0 {tp0+1n} {q1/10n} {tp0+10n} {q1/10n} {tp0+11n} 0
+ {tp1} 0 {tp1+1n} {q2/10n} {tp1+10n} {q2/10n} {tp1+11n} 0
+ {tp2} 0 {tp2+1n} {q3/10n} {tp2+10n} {q3/10n} {tp2+11n} 0
+ {tp3} 0 {tp3+1n} {q4/10n} {tp3+10n} {q4/10n} {tp3+11n} 0
+ {tp4} 0 {tp4+1n} {q5/10n} {tp4+10n} {q5/10n} {tp4+11n} 0)

xchannel in vpre vtest vrefp vrefn vcm ibias clk rst_n sync test
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdda vddd 0 puma_channel

.save v(in) v(clk) v(valid) v(vddd) v(xchannel.xblocks.out)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* the trim cycle, five pulses and the code of the last one at tick 11 of cycle 6
* Steps go up to 0.4 ns, not the default 0.1 ns tstep (doc/run_time.rst). At 0.5 ns
* the slow_hot run stopped on a time step of 6e-22 s in cycle 0.
.control
set code_trim
stop when time > 1n
tran 0.1n 1985n 0 0.4n
.endc
.include bench/trim.inc
.control
linearize
let out = v(xchannel.xblocks.out)
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(clk) v(valid) v(vddd) out v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
rusage time
.endc
.end
