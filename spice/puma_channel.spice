* puma_channel: CSA, precharger, sampler, DAC, comparator and SAR logic
.include spice/puma_csa.spice

.subckt puma_channel in vpre vtest vrefp vrefn vcm ibias clk rst_n sync test
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdda vddd vss
xblocks in vpre vtest vrefp vrefn vcm ibias clk rst_n sync test
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+ vdda vddd vddd vddd vddd vdda vddd vddd vss puma_channel_blocks
.ends puma_channel

* The blocks with a supply pin each, so that a bench can measure each block's power.
.subckt puma_channel_blocks in vpre vtest vrefp vrefn vcm ibias clk rst_n sync test
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+ vdda_csa vddd_csa vddd_injector vddd_sample vddd_dac vdda_comparator vddd_comparator vddd_logic vss

* analog path
xcsa in out ibias csa_rst vdda_csa vddd_csa vss puma_csa
xinjector in vpre vtest inj_pre inj_test vddd_injector vss puma_injector
xsample out bus dac_trk vddd_sample vss puma_sample
xdac bus top vrefp vrefn vcm dac_trk dac_park dac_top d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vddd_dac vss puma_dac
xcomparator vcm top cmp_strobe cmp vdda_comparator vddd_comparator vss puma_comparator

* logic, as d_cosim or as kit cells, whichever the deck includes
xlogic clk rst_n sync test cmp csa_rst inj_pre inj_test dac_trk dac_top dac_park cmp_strobe
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+ vddd_logic vss puma_logic

* wiring between blocks, estimated
cwire_out out vss 30f
cwire_cmp cmp vss 10f
cwire_strobe cmp_strobe vss 15f
cwire_rst csa_rst vss 15f
cwire_trk dac_trk vss 30f
.ends puma_channel_blocks
