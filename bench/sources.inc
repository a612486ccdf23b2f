* Supplies, references, bias and clock of the converting benches

* supplies
vsupply_a vdda 0 {vdd}
vsupply_d vddd 0 {vddd}

* references from the ASIC's reference buffer, 10 ohm, or with ref_package=1
* through a test chip's package (0.5 ohm, 2 nH, 1 pF at the pin)
.param ref_package=0
vvrefp vrefp_source 0 0.80
.if (ref_package == 1)
rvrefp vrefp_source vrefp_bond 0.5
lvrefp vrefp_bond vrefp 2n
cvrefp vrefp 0 1p
.else
rvrefp vrefp_source vrefp 10
.endif
vvrefn vrefn_source 0 0.25
.if (ref_package == 1)
rvrefn vrefn_source vrefn_bond 0.5
lvrefn vrefn_bond vrefn 2n
cvrefn vrefn 0 1p
.else
rvrefn vrefn_source vrefn 10
.endif
vvcm vcm_source 0 0.55
.if (ref_package == 1)
rvcm vcm_source vcm_bond 0.5
lvcm vcm_bond vcm 2n
cvcm vcm 0 1p
.else
rvcm vcm_source vcm 10
.endif
vvpre vpre_source 0 0.3
rvpre vpre_source vpre 10
ibias 0 ibias dc 10u

* clock, 103.9 MHz through 50 ohm; tick 0 of cycle 0 is the first rising edge after rst_n
.param tclk=9.625n tedge=0.1n tclk0=2n t0={tclk0+tclk} cycle={32*tclk}
vclk clk_source 0 pulse(0 {vddd} {tclk0} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 50
vrst rst_n_source 0 pwl(0 0 8n 0 {8n+tedge} {vddd})
rrst rst_n_source rst_n 50
vsync sync_source 0 0
rsync sync_source sync 50
