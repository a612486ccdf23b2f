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

* the channel's blocks, each fed through an ammeter of its own
xchannel in vpre vtest vrefp vrefn vcm ibias clk rst_n sync test
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+ vdda_csa vddd_csa vddd_injector vddd_sample vddd_dac vdda_comparator vddd_comparator vddd_logic 0
+ puma_channel_blocks
vcsa_a vdda vdda_csa 0
vcsa_d vddd vddd_csa 0
vinjector_d vddd vddd_injector 0
vsample_d vddd vddd_sample 0
vdac_d vddd vddd_dac 0
vcomparator_a vdda vdda_comparator 0
vcomparator_d vddd vddd_comparator 0
vlogic_d vddd vddd_logic 0

.save v(in) v(vdda) v(vddd) v(vrefp_source) v(vrefn_source) v(vcm_source) v(vpre_source) v(vtest_source) v(ibias)
+ i(vsupply_a) i(vsupply_d) i(vvrefp) i(vvrefn) i(vvcm) i(vvpre) i(vvtest)
+ i(vcsa_a) i(vcsa_d) i(vinjector_d) i(vsample_d) i(vdac_d) i(vcomparator_a) i(vcomparator_d) i(vlogic_d)

* mean power of every supply and reference pin over cycle 0, from tick 0 (11.625 ns)
* for 308 ns; vpre keeps the operating point's guess, since the pedestal does not
* move the power, and with the logic as kit cells each cycle costs about 7 CPU-minutes
* (steps up to 0.5 ns, not the default 0.1 ns tstep: doc/run_time.rst)
.control
stop when time > 1n
tran 0.1n 325n 0 0.5n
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
let vdda_mw = 1e3 * p_vdda
let vddd_mw = 1e3 * p_vddd
let references_mw = 1e3 * (p_refs + p_levels)
print power_mw vdda_mw vddd_mw references_mw

* each block's share; the references and level pins are counted above
let pin_csa = v(vdda) * i(vcsa_a) + v(vddd) * i(vcsa_d)
let pin_injector = v(vddd) * i(vinjector_d)
let pin_sample = v(vddd) * i(vsample_d)
let pin_dac = v(vddd) * i(vdac_d)
let pin_comparator = v(vdda) * i(vcomparator_a) + v(vddd) * i(vcomparator_d)
let pin_logic = v(vddd) * i(vlogic_d)
meas tran p_csa avg pin_csa from=11.625n to=319.625n
meas tran p_injector avg pin_injector from=11.625n to=319.625n
meas tran p_sample avg pin_sample from=11.625n to=319.625n
meas tran p_dac avg pin_dac from=11.625n to=319.625n
meas tran p_comparator avg pin_comparator from=11.625n to=319.625n
meas tran p_logic avg pin_logic from=11.625n to=319.625n
let csa_mw = 1e3 * p_csa
let injector_mw = 1e3 * p_injector
let sample_mw = 1e3 * p_sample
let dac_mw = 1e3 * p_dac
let comparator_mw = 1e3 * p_comparator
let logic_mw = 1e3 * p_logic
print csa_mw injector_mw sample_mw dac_mw comparator_mw logic_mw
rusage time
.endc
.end
