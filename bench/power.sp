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

* mean power of every supply and reference pin over cycle 0
.param tfrom={t0} tto={t0+cycle}
.meas tran p_vdda avg par('-v(vdda)*i(vsupply_a)') from={tfrom} to={tto}
.meas tran p_vddd avg par('-v(vddd)*i(vsupply_d)') from={tfrom} to={tto}
.meas tran p_vrefp avg par('-v(vrefp_source)*i(vvrefp)') from={tfrom} to={tto}
.meas tran p_vrefn avg par('-v(vrefn_source)*i(vvrefn)') from={tfrom} to={tto}
.meas tran p_vcm avg par('-v(vcm_source)*i(vvcm)') from={tfrom} to={tto}
.meas tran p_vpre avg par('-v(vpre_source)*i(vvpre)') from={tfrom} to={tto}
.meas tran p_vtest avg par('-v(vtest_source)*i(vvtest)') from={tfrom} to={tto}
.meas tran p_ibias avg par('v(ibias)*10u') from={tfrom} to={tto}
.meas tran power_mw param='1e3*(p_vdda+p_vddd+p_vrefp+p_vrefn+p_vcm+p_vpre+p_vtest+p_ibias)'
.meas tran analog_mw param='1e3*p_vdda'
.meas tran logic_mw param='1e3*p_vddd'

.control
stop when time > 1n
tran 0.1n 325n
.endc
.include bench/trim.inc
.control
rusage time
.endc
.end
