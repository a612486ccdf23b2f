puma-charge pedestal at a fixed vpre, converting 0 pC
.include spice/puma_channel.spice
.include spice/puma_logic_cosim.spice

.include bench/sources.inc

vvtest vtest_source 0 0
rvtest vtest_source vtest 10
vtestmode test_source 0 0
rtestmode test_source test 50

* detector pad, no charge
cpad in 0 40p

xchannel in vpre vtest vrefp vrefn vcm ibias clk rst_n sync test
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdda vddd 0 puma_channel

.save v(clk) v(valid) v(vddd) v(xchannel.xblocks.out)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* vpre as the typical trim left it; make drift passes the trimmed value with --at
.param vpre_fixed=0.3846
.csparam vpre_fixed_v={vpre_fixed}

.control
alter vvpre dc = vpre_fixed_v
tran 0.1n 750n 0 0.5n

* CSA output at the sample instants, tick 0 of cycles 1 and 2
meas tran sample_1_v find v(xchannel.xblocks.out) at=319.675n
meas tran sample_2_v find v(xchannel.xblocks.out) at=627.675n

* codes at tick 11 of cycles 1 and 2 (440 ns and 748 ns on the 0.1 ns grid)
linearize
let high = v(vddd)[4400] / 2
let code_1 = 0
let code_2 = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  let code_1 = 2 * code_1 + (v(code$bit)[4400] gt high)
  let code_2 = 2 * code_2 + (v(code$bit)[7480] gt high)
end
let pedestal_code = code_2
let vpre_v = vpre_fixed_v
print vpre_v code_1 code_2 pedestal_code
rusage time
.endc
.end
