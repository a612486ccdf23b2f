puma-charge channel power while converting, logic as kit cells
.include spice/puma_channel.spice
.include build/logic/puma_logic_cells.spice
.include bench/sources.inc

vvtest vtest_source 0 0
rvtest vtest_source vtest 10
vtestmode test_source 0 0
rtestmode test_source test 50

* cycle 0 converts the reset sample and amplifies 2 pC
.param tp0={t0+16*tclk+4n}
cpad in 0 40p
ipad in 0 pwl(0 0 {tp0} 0 {tp0+1n} 0.2m {tp0+10n} 0.2m {tp0+11n} 0)

xchannel in vpre vtest vrefp vrefn vcm ibias clk rst_n sync test
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdda vddd 0 puma_channel

.save v(in) v(vdda) v(vddd) v(vrefp_source) v(vrefn_source) v(vcm_source) v(vpre_source) v(vtest_source) v(ibias)
+ i(vsupply_a) i(vsupply_d) i(vvrefp) i(vvrefn) i(vvcm) i(vvpre) i(vvtest)

* mean power of every supply and reference pin over cycle 0, from tick 0 (11.625 ns) for 308 ns
.control
stop when time > 1n
tran 0.1n 325n
.endc
.include bench/trim.inc
.control
let pin_vdda = -v(vdda) * i(vsupply_a)
let pin_vddd = -v(vddd) * i(vsupply_d)
let pin_refs = -v(vrefp_source) * i(vvrefp) - v(vrefn_source) * i(vvrefn) - v(vcm_source) * i(vvcm)
let pin_levels = -v(vpre_source) * i(vvpre) - v(vtest_source) * i(vvtest) + v(ibias) * 10u
meas tran p_vdda avg pin_vdda from=11.625n to=319.625n
meas tran p_vddd avg pin_vddd from=11.625n to=319.625n
meas tran p_refs avg pin_refs from=11.625n to=319.625n
meas tran p_levels avg pin_levels from=11.625n to=319.625n
let power_mw = 1e3 * (p_vdda + p_vddd + p_refs + p_levels)
let analog_mw = 1e3 * p_vdda
let logic_mw = 1e3 * p_vddd
let references_mw = 1e3 * (p_refs + p_levels)
print power_mw analog_mw logic_mw references_mw
rusage time
.endc
.end
