# puma_injector layout from the kit's device generators (make layout); see doc/layout.rst

source layout/common.tcl

set out [start puma_injector]

row 0 {
    {1.2 plate}
    {0.8 vpre}
    {0.8 vtest}
    {1.0 vddd}
    {1.0 vss}
    {0.24 pre}
    {0.24 tst}
    {0.24 preb}
    {0.24 tstb}
    {0.24 ggnd}
    {0.24 gpre}
    {0.24 gtst}
    {0.24 gpreb}
    {0.24 gtstb}
    {0.24 agnd}
    {0.24 apre}
    {0.24 atst}
    {0.24 ag1 ap1 at1 dg_ab dp_ab dt_ab}
    {0.24 ag2 ap2 at2 dg_rc dp_rc dt_rc}
    {0.24 ag3 at3 dg_rcb dp_rcb dt_rcb}
    {0.24 ggndb}
}

# one RC delay cell: inverter, rhigh into a MIM, and two inverters
proc delay {prefix a y yb} {
    set ab ${prefix}_ab
    set rc ${prefix}_rc
    set rcb ${prefix}_rcb
    mos ${prefix}_m1p sg13_lv_pmos 1 0.13 1 $ab $a vddd vddd
    mos ${prefix}_m1n sg13_lv_nmos 0.5 0.13 1 $ab $a vss vss
    resistor ${prefix}_r rhigh 0.5 12 1 $ab $rc vss
    mim ${prefix}_c 7 $rc vss
    mos ${prefix}_m2p sg13_lv_pmos 1 0.13 1 $rcb $rc vddd vddd
    mos ${prefix}_m2n sg13_lv_nmos 0.5 0.13 1 $rcb $rc vss vss
    mos ${prefix}_m3p sg13_lv_pmos 2 0.13 1 $yb $rcb vddd vddd
    mos ${prefix}_m3n sg13_lv_nmos 1 0.13 1 $yb $rcb vss vss
    mos ${prefix}_m4p sg13_lv_pmos 4 0.13 1 $y $yb vddd vddd
    mos ${prefix}_m4n sg13_lv_nmos 2 0.13 1 $y $yb vss vss
}

# 4 pF injection capacitor, its right edge at x = 0
set size 51.58
set half [expr {$size / 2.0 + 0.6}]
set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
place xcinj $cell C1 [q [expr {-$half}]] [q $half]
rect m6 [expr {-$half - 1.0}] [expr {$half - 1.0}] [expr {-$half + 1.0}] [expr {$half + 1.0}]
label in c metal6

# bottom plate to the plate track, through Metal4 along the lower edge
rect m4 -8.0 [expr {$track_y(plate) - 0.6}] -0.1 0.55
box -8.0 0.1 -0.1 0.5
kit_via via4
box -8.0 [q [expr {$track_y(plate) - 0.45}]] -0.1 [q [expr {$track_y(plate) + 0.45}]]
kit_via via3
reach plate -8.0

# plate switches
set cursor 0.8
mos xmsg sg13_lv_nmos 5 0.13 2 plate ggnd vss vss
mos xmspn sg13_lv_nmos 10 0.3 2 plate gpre vpre vss
mos xmspp sg13_lv_pmos 10 0.3 4 plate gpreb vpre vddd
mos xmstn sg13_lv_nmos 10 0.3 2 plate gtst vtest vss
mos xmstp sg13_lv_pmos 10 0.3 4 plate gtstb vtest vddd

# delays, next to the switches that they drive
delay dg agnd ggnd ggndb
delay dp apre gpre gpreb
delay dt atst gtst gtstb

# input inverters
mos xmi1p sg13_lv_pmos 1 0.13 1 preb pre vddd vddd
mos xmi1n sg13_lv_nmos 0.5 0.13 1 preb pre vss vss
mos xmi2p sg13_lv_pmos 1 0.13 1 tstb tst vddd vddd
mos xmi2n sg13_lv_nmos 0.5 0.13 1 tstb tst vss vss

# break-before-make gates
mos xmg1 sg13_lv_pmos 4 0.13 1 ag1 pre vddd vddd
mos xmg2 sg13_lv_pmos 4 0.13 1 ag2 tst ag1 vddd
mos xmg3 sg13_lv_pmos 4 0.13 1 ag3 gpre ag2 vddd
mos xmg4 sg13_lv_pmos 4 0.13 1 agnd gtst ag3 vddd
mos xmg5 sg13_lv_nmos 0.5 0.13 1 agnd pre vss vss
mos xmg6 sg13_lv_nmos 0.5 0.13 1 agnd tst vss vss
mos xmg7 sg13_lv_nmos 0.5 0.13 1 agnd gpre vss vss
mos xmg8 sg13_lv_nmos 0.5 0.13 1 agnd gtst vss vss

mos xmp1 sg13_lv_pmos 3 0.13 1 ap1 preb vddd vddd
mos xmp2 sg13_lv_pmos 3 0.13 1 ap2 gtst ap1 vddd
mos xmp3 sg13_lv_pmos 3 0.13 1 apre ggnd ap2 vddd
mos xmp4 sg13_lv_nmos 0.5 0.13 1 apre preb vss vss
mos xmp5 sg13_lv_nmos 0.5 0.13 1 apre gtst vss vss
mos xmp6 sg13_lv_nmos 0.5 0.13 1 apre ggnd vss vss

mos xmt1 sg13_lv_pmos 4 0.13 1 at1 tstb vddd vddd
mos xmt2 sg13_lv_pmos 4 0.13 1 at2 pre at1 vddd
mos xmt3 sg13_lv_pmos 4 0.13 1 at3 gpre at2 vddd
mos xmt4 sg13_lv_pmos 4 0.13 1 atst ggnd at3 vddd
mos xmt5 sg13_lv_nmos 0.5 0.13 1 atst tstb vss vss
mos xmt6 sg13_lv_nmos 0.5 0.13 1 atst pre vss vss
mos xmt7 sg13_lv_nmos 0.5 0.13 1 atst gpre vss vss
mos xmt8 sg13_lv_nmos 0.5 0.13 1 atst ggnd vss vss

finish {vpre vtest pre tst vddd vss} $out
quit -noprompt
