* puma_injector: 4 pF injection capacitor and its plate switches
.subckt puma_injector in vpre vtest pre tst vddd vss

* 4 pF injection capacitor, top plate on the CSA input
XCINJ in plate cap_cmim w=51.58u l=51.58u

* plate switches
* vss switch, about 75 ohm at slow_cold, so that its noise stays above the reset loop's band
XMSG plate ggnd vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* vpre and vtest gates: under 500 ohm from 0 to 1 V at slow_cold, where the
* thresholds leave little drive mid-range; 0.3 um for lower thresholds
XMSPN plate gpre vpre vss sg13_lv_nmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMSPP plate gpreb vpre vddd sg13_lv_pmos w=40u l=0.3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMSTN plate gtst vtest vss sg13_lv_nmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMSTP plate gtstb vtest vddd sg13_lv_pmos w=40u l=0.3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* input inverters
XMI1P preb pre vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1N preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2P tstb tst vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2N tstb tst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* break-before-make: each switch waits until the other two gates are low
* gnd: nor(pre, tst, gpre, gtst)
XMG1 ag1 pre vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMG2 ag2 tst ag1 vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMG3 ag3 gpre ag2 vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMG4 agnd gtst ag3 vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMG5 agnd pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG6 agnd tst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG7 agnd gpre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG8 agnd gtst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pre: nor(preb, gtst, ggnd)
XMP1 ap1 preb vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP2 ap2 gtst ap1 vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP3 apre ggnd ap2 vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP4 apre preb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP5 apre gtst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP6 apre ggnd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* test: nor(tstb, pre, gpre, ggnd)
XMT1 at1 tstb vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT2 at2 pre at1 vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT3 at3 gpre at2 vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT4 atst ggnd at3 vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT5 atst tstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT6 atst pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT7 atst gpre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT8 atst ggnd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* delays, one RC each: about 1.7 ns at fast_hot and 5 ns at slow_cold
XDG agnd ggnd ggndb vddd vss puma_injector_delay
XDP apre gpre gpreb vddd vss puma_injector_delay
XDT atst gtst gtstb vddd vss puma_injector_delay
.ends puma_injector

.subckt puma_injector_delay a y yb vddd vss
XM1P ab a vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1N ab a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR ab rc vss rhigh w=0.5u l=12u
XC rc vss cap_cmim w=7u l=7u
XM2P rcb rc vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2N rcb rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3P yb rcb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3N yb rcb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4P y yb vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4N y yb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends puma_injector_delay
