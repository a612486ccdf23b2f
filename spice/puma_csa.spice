* puma_csa: the drawn core and its output load
.subckt puma_csa in out ibias rst vdda vddd vss
xcore in out ibias rst vdda vddd vss puma_csa_core

* 20 pF output load, sets the noise bandwidth
* A larger load lowers the amplifier's and the reset's noise, but slows the recovery
* from an overload: at 24 pF, 0 pC after 6 pC sampled 1.7 LSB off at fast_hot.
XCL1 out vss cap_cmim w=51.58u l=51.58u
XCL2 out vss cap_cmim w=51.58u l=51.58u
XCL3 out vss cap_cmim w=51.58u l=51.58u
XCL4 out vss cap_cmim w=51.58u l=51.58u
XCL5 out vss cap_cmim w=51.58u l=51.58u
.ends puma_csa
