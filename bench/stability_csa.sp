* stability_csa: the CSA loop of bench/stability.sp, with the schematic loads that are not drawn

* sampling gate, DAC and comparator, and their gates
.include spice/puma_inv.spice
.include spice/puma_nand2.spice
.include spice/puma_nor2.spice
.include spice/puma_sample.spice
.include spice/puma_dac.spice
.include spice/puma_comparator.spice

.include bench/stability.sp
