* puma_logic as Icarus co-simulation (build/logic/puma_logic.vvp from make)

.subckt puma_logic clk rst_n sync test cmp csa_rst inj_pre inj_test dac_trk dac_top dac_park cmp_strobe
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vddd vss

* A single threshold (in_low = in_high) keeps clk from passing through x,
* which Verilog would take as a second rising edge.
ain [%vd(clk vss) %vd(rst_n vss) %vd(sync vss) %vd(test vss)] [dclk drst_n dsync dtest] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* The kit cells' worst timing at ss, 1.08 V, 85 C goes into the bridges at every
* corner: cmp arrives 0.5 ns late (the register's setup) and every output
* leaves 0.45 ns after its clock edge, so the comparator loop has no more time
* here than in silicon.
acmp [%vd(cmp vss)] [dcmp] logic_cmp_in
.model logic_cmp_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=500p fall_delay=500p

* The controls that are high in reset leave Icarus inverted and are inverted
* back here, because d_cosim holds its outputs at 0 through an operating point.
* Icarus starts once per ngspice run, so a second analysis (op, then tran)
* finds the logic frozen. To trim from the reset state, pause the transient
* with stop when time > T, alter and resume.
alogic [dclk drst_n dsync dtest dcmp]
+ [~dcsa_rst dinj_pre dinj_test ~ddac_trk ~ddac_top ddac_park dcmp_strobe
+ dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid] logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/puma_logic.vvp"] delay=450p

aout [dcsa_rst dinj_pre dinj_test ddac_trk ddac_top ddac_park dcmp_strobe
+ dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid]
+ [%vd(csa_rst vss) %vd(inj_pre vss) %vd(inj_test vss) %vd(dac_trk vss) %vd(dac_top vss)
+ %vd(dac_park vss) %vd(cmp_strobe vss)
+ %vd(d9 vss) %vd(d8 vss) %vd(d7 vss) %vd(d6 vss) %vd(d5 vss) %vd(d4 vss) %vd(d3 vss) %vd(d2 vss)
+ %vd(d1 vss) %vd(d0 vss)
+ %vd(code9 vss) %vd(code8 vss) %vd(code7 vss) %vd(code6 vss) %vd(code5 vss) %vd(code4 vss)
+ %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(valid vss)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
.ends
