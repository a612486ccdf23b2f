puma-charge ADC: inputs 0.25 LSB either side of codes 256, 512 and 768
.include spice/puma_logic_cosim.spice
.include bench/sources.inc

vtestmode test_source 0 0
rtestmode test_source test 50

* input from a 100 ohm source with the CSA's 20 pF output load; each level is
* applied from tick 14 of the cycle before its sample, after the DAC has rejoined
* the bus (cycle 0 samples level 1 too, as the first code after rst_n)
.param tlevel={t0+14*tclk}
vinput input_source 0 pwl(0 0.3873657
+ {tlevel+1*cycle} 0.3873657 {tlevel+1*cycle+1n} 0.3876343
+ {tlevel+2*cycle} 0.3876343 {tlevel+2*cycle+1n} 0.5248657
+ {tlevel+3*cycle} 0.5248657 {tlevel+3*cycle+1n} 0.5251343
+ {tlevel+4*cycle} 0.5251343 {tlevel+4*cycle+1n} 0.6623657
+ {tlevel+5*cycle} 0.6623657 {tlevel+5*cycle+1n} 0.6626343)
rinput input_source out 100
cload out 0 20p

xsample out bus dac_trk vddd 0 puma_sample
xdac bus top vrefp vrefn vcm dac_trk dac_park dac_top d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vddd 0 puma_dac
xcomparator vcm top cmp_strobe cmp vdda vddd 0 puma_comparator
xlogic clk rst_n sync test cmp csa_rst inj_pre inj_test dac_trk dac_top dac_park cmp_strobe
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+ vddd 0 puma_logic

.save v(clk) v(valid) v(vddd) v(out) v(top)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* six codes, at tick 11 of cycles 1 to 6
.control
tran 0.1n 1985n 0 0.5n
linearize
set wr_singlescale
set wr_vecnames
wrdata adc.dat v(clk) v(valid) v(vddd) v(out) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
rusage time
.endc
.end
