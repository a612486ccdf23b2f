* Supplies, references, bias and clock of the converting benches

* supplies
vsupply_a vdda 0 {vdd}
vsupply_d vddd 0 {vddd}

* references from the ASIC's reference buffer, 10 ohm, or through a test chip's
* package (0.5 ohm, 2 nH, 1 pF at the pin): bare with ref_package=1, and with
* ref_package=2 with the test chip's own network beside the macro
.param ref_package=0
vvrefp vrefp_source 0 0.80
vvrefn vrefn_source 0 0.25
vvcm vcm_source 0 0.55
.if (ref_package == 0)
rvrefp vrefp_source vrefp 10
rvrefn vrefn_source vrefn 10
rvcm vcm_source vcm 10
.else
rvrefp vrefp_source vrefp_bond 0.5
lvrefp vrefp_bond vrefp_pad 2n
cvrefp vrefp_pad 0 1p
rvrefn vrefn_source vrefn_bond 0.5
lvrefn vrefn_bond vrefn_pad 2n
cvrefn vrefn_pad 0 1p
rvcm vcm_source vcm_bond 0.5
lvcm vcm_bond vcm 2n
cvcm vcm 0 1p
.endif
.if (ref_package == 1)
vpad_p vrefp_pad vrefp 0
vpad_n vrefn_pad vrefn 0
.endif
.if (ref_package == 2)

* test chip network
* It was sized before puma_dac carried its own vcm decoupling. With the present macro
* the bare package leaves a shift of up to 3 codes that depends on the code, and this
* network a shift common to all codes (doc/runs_outside_ci.rst, Package on the
* references). Each reference pin takes about 10 ohm in series, near
* sqrt(2 nH / 22 pF), which damped the bond against the decoupling then inside
* puma_dac. vcm takes 118 pF of MIM behind 1 ohm, because each strobe draws up to
* 0.89 pC from vcm that the bond can't deliver in time, and the comparator sees vcm at
* the pin, so the resistor stays small.
xchip_rp vrefp_pad vrefp 0 rsil w=3u l=3u  ; 10 ohm
xchip_rn vrefn_pad vrefn 0 rsil w=3u l=3u  ; 10 ohm
xchip_rc vcm vcm_decoupled 0 rsil w=16u l=1u  ; 1.0 ohm
xchip_c1 vcm_decoupled 0 cap_cmim w=70u l=70u  ; 7.4 pF each, 16 of them
xchip_c2 vcm_decoupled 0 cap_cmim w=70u l=70u
xchip_c3 vcm_decoupled 0 cap_cmim w=70u l=70u
xchip_c4 vcm_decoupled 0 cap_cmim w=70u l=70u
xchip_c5 vcm_decoupled 0 cap_cmim w=70u l=70u
xchip_c6 vcm_decoupled 0 cap_cmim w=70u l=70u
xchip_c7 vcm_decoupled 0 cap_cmim w=70u l=70u
xchip_c8 vcm_decoupled 0 cap_cmim w=70u l=70u
xchip_c9 vcm_decoupled 0 cap_cmim w=70u l=70u
xchip_c10 vcm_decoupled 0 cap_cmim w=70u l=70u
xchip_c11 vcm_decoupled 0 cap_cmim w=70u l=70u
xchip_c12 vcm_decoupled 0 cap_cmim w=70u l=70u
xchip_c13 vcm_decoupled 0 cap_cmim w=70u l=70u
xchip_c14 vcm_decoupled 0 cap_cmim w=70u l=70u
xchip_c15 vcm_decoupled 0 cap_cmim w=70u l=70u
xchip_c16 vcm_decoupled 0 cap_cmim w=70u l=70u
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
