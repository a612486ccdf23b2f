* Supplies, references and the channel front end of the small-signal benches
* The deck drives the control nodes rst_s, trk_s, pre_s and tst_s.

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda ibias 10u
vvrefp vrefp_s 0 0.8
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 0.25
rvrefn vrefn_s vrefn 10
vvcm vcm_s 0 0.55
rvcm vcm_s vcm 10
vvpre vpre_s 0 0.4
rvpre vpre_s vpre 10
vvtest vtest_s 0 0
rvtest vtest_s vtest 10

* controls through the logic's output resistance
rrst rst_s rst 100
rtrk trk_s trk 100
rpre pre_s pre 100
rtst tst_s tst 100
vlow low 0 0
vhigh high 0 {vddd}

* channel front end, with the comparator in reset on the top plate
.include spice/puma_csa.spice
xcsa in out ibias rst vdda vddd 0 puma_csa
xinjector in vpre vtest pre tst vddd 0 puma_injector
xsample out bus trk vddd 0 puma_sample
xdac bus top vrefp vrefn vcm trk low high low low low low low low low low low low vddd 0 puma_dac
xcomparator vcm top low comparator_q vdda vddd 0 puma_comparator
cpad in 0 40p
