# puma_csa_core layout from the kit's device generators (make layout); see doc/layout.rst

source layout/common.tcl

# one via at the lower end of each strip keeps drain and source metal apart
set strip_vias bottom

set out [start puma_csa_core]

# upper row: reset, CF, input device, folding source and PMOS cascode
row 0 {
    {1.2 fold}
    {1.0 in}
    {2.0 vss}
    {1.2 drn}
    {1.2 out}
    {2.0 vdda}
    {0.5 vddd}
    {0.24 rst icd}
    {0.24 rstb pcd}
    {0.24 rstg pbf}
    {0.24 swm}
    {0.24 icr}
    {0.24 pb}
}

# reset driver and switch
mos xmip sg13_lv_pmos 2 0.13 1 rstb rst vddd vddd
mos xmin sg13_lv_nmos 1 0.13 1 rstb rst vss vss
mos xmgp sg13_lv_pmos 2 0.13 1 rstg rstb vddd vddd
mos xmgn sg13_lv_nmos 1 0.13 1 rstg rstb vss vss
mos xmr sg13_lv_nmos 10 0.3 6 in rstg swm vss
resistor xrr rppd 2 13.6 1 swm out vss

# feedback capacitor, two halves mirrored about the gap between them
mim xcf1 54.72 in out left
mim xcf2 54.72 in out right

# input device in two halves about its cascode
mos xm1_a sg13_lv_nmos 10 0.13 30 drn in vss vss
mos xm1c sg13_lv_nmos 10 0.3 10 fold icd drn vss
mos xm1_b sg13_lv_nmos 10 0.13 30 drn in vss vss

# cascode and folding source gate filters
resistor xricf rhigh 0.5 54.545 11 icr icd vss
mim xcicf 36.5 icd vss
resistor xrpf rhigh 0.5 53.335 15 pb pbf vss
mim xcpf 57.7 pbf vdda

# folding source and PMOS cascode
mos xmf sg13_lv_pmos 10 1 60 fold pbf vdda vdda
mos xmcf sg13_lv_pmos 10 0.2 80 out pcd fold vdda

# lower row: bias, boosters, load source and NMOS cascode, which meet the upper row
# at the right-hand end
row [expr {$channel_bottom - 61}] {
    {1.2 mid fold}
    {1.2 out}
    {2.0 vss}
    {2.0 vdda}
    {0.24 pcd}
    {0.24 ncd vfrf}
    {0.24 nbf tda}
    {0.24 ttl}
    {0.24 btl tout}
    {0.24 bms}
    {0.24 bmr}
    {0.24 bmf}
    {0.24 bda}
    {0.24 vmr}
    {0.24 vfr}
    {0.24 ibias}
    {0.24 pb}
    {0.24 icr}
    {0.24 ict}
}

# PMOS mirrors from pb, one finger a cell, interdigitated about the diode
foreach {name w d} {
    xmpb1 5 vmr  xmbk1 10 bms  xmpb0 10 pb  xmbk2 5 bmr  xmpb2 5 icr
} {
    mos $name sg13_lv_pmos $w 1 1 $d pb vdda vdda
}

# fold and input cascode references
resistor xrfr rppd 1 28.335 3 vdda vfr vss
resistor xrmr rppd 1 48 1 vmr vss vss
mos xmnb5 sg13_lv_nmos 1 0.3 1 icr icr ict vss
resistor xric rppd 1 33.335 3 ict vss vss

# NMOS mirrors from ibias, one finger a cell, interdigitated about the diode
foreach {name w d} {
    xmtk_0 13.325 pcd  xmbt_0 13.325 btl  xmtt_0 22.235 ttl  xmnb1_0 13.35 pb
    xmtk_1 13.325 pcd  xmbt_1 13.325 btl  xmnb4 13.3 vfr     xmnb0 13.3 ibias
    xmtt_1 22.235 ttl  xmbt_2 13.325 btl  xmtk_2 13.325 pcd  xmnb1_1 13.35 pb
    xmtt_2 22.235 ttl  xmbt_3 13.325 btl  xmtk_3 13.325 pcd
} {
    mos $name sg13_lv_nmos $w 2 1 $d ibias vss vss
}

# bottom booster
mos xmbs1 sg13_lv_pmos 5 0.5 4 vss mid bms bms
mos xmbs2 sg13_lv_pmos 5 0.5 2 vss vmr bmr bmr
resistor xrbf rhigh 0.5 54.545 11 bmr bmf vss
mim xcbf 36.5 bmf vss
mos xmbn1 sg13_lv_nmos 12 2 1 bda bmf btl vss
mos xmbn2 sg13_lv_nmos 12 2 1 ncd bms btl vss
mos xmbp1 sg13_lv_pmos 20 1 1 bda bda vdda vdda
mos xmbp2 sg13_lv_pmos 20 1 1 ncd bda vdda vdda

# load source with its gate filter, and NMOS cascode
resistor xrnf rhigh 0.5 53.335 15 ibias nbf vss
mim xcnf 57.7 nbf vss
mos xml sg13_lv_nmos 10 2 50 mid nbf vss vss
mos xmcl sg13_lv_nmos 10 0.2 20 out ncd mid vss

# top booster
resistor xrfrf rhigh 0.5 54.545 11 vfr vfrf vss
mim xcfrf 36.5 vfrf vdda
mos xmta sg13_lv_nmos 10 0.5 4 tda vfrf ttl vss
mos xmtb sg13_lv_nmos 10 0.5 4 tout fold ttl vss
mos xmtpa sg13_lv_pmos 20 1 4 tda tda vdda vdda
mos xmtpb sg13_lv_pmos 20 1 4 tout tda vdda vdda
mim xctc 28 tout vss
mos xmts sg13_lv_nmos 10 0.5 2 vdda tout pcd vss

# pb and icr meet on the left, where their mirrors are
finish {in out ibias rst vdda vddd vss} $out {pb icr}
quit -noprompt
