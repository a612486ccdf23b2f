Layout
======

Two blocks are drawn, the injector (puma_injector) and the CSA core
(puma_csa_core). Magic places both from the kit's own device generators, and
the scripts layout/puma_injector.tcl and layout/puma_csa_core.tcl wire them
with plain paint and the kit's via procedures. The procedures that place a
MOS, a resistor or a MIM in a row and run the row's tracks are shared, in
layout/common.tcl. ``make layout`` rebuilds both cells in about 20 seconds.

Injector
--------

.. image:: layout_puma_injector.png

Floorplan
~~~~~~~~~

The 4 pF injection capacitor, one cap_cmim of 51.58 um square, sits on the left.
Its top plate is the ``in`` port on TopMetal1, and its bottom plate (``plate``)
on Metal5 faces the substrate, so the plate's parasitics load the switches and
not the CSA input. The plate leaves along the lower edge of the capacitor
through a Via4 and Via3 array into the widest track of the channel.

To its right, one row holds every other device in this order:

=================================  ==================================================
Group                              Devices
=================================  ==================================================
Plate switches                     XMSG, XMSPN, XMSPP, XMSTN, XMSTP
Delay cells of ggnd, gpre, gtst    inverter, rhigh, 7 um cap_cmim, three inverters
Input inverters                    XMI1P, XMI1N, XMI2P, XMI2N
Break-before-make gates            XMG1 to XMG8, XMP1 to XMP6, XMT1 to XMT8
=================================  ==================================================

The delay cells sit next to the switches that they drive, and the three cells
are drawn alike.

Every MOS has its own guard ring (a substrate tie for NMOS, a well tie for
PMOS), tied to vss or vddd at its lower right corner. The generator's default
ring is too close to the gate end that has no contact for pSD.i and pSD.j, so
the script places it 0.38 um further off. The generator's width is per finger, so a schematic device
with w = 10u and ng = 2 is drawn as two fingers of 5 um.

Wiring
~~~~~~

The devices have their gates at the top. Below the row lies a channel of 21
horizontal Metal3 tracks, one for each net, except that short nets inside one
group share a track. Every drain and source strip is carried down on Metal2 to
its track and joined by one Via2. A gate leaves upwards over the ring and comes
down on Metal2 in the gap to the left of its device. On 0.5 um fingers the
generator's drain and source vias sit within M2.b of the gate via, so the script
draws those two vias itself, lower on the contacts. The script stops if two
nets on a shared track run into each other. The small capacitors reach
their tracks on Metal4: the top plate through a TopMetal1 tab and a TopVia1,
the bottom plate through a Via4 in its margin.

Magic writes rhigh without its EXTBlock (111/0) and nSD (7/0) layers, and rppd
without EXTBlock, and the extraction then finds no resistor, so
layout/mark_resistors.py adds them over every resistor, 0.18 um beyond its
poly, as the kit's KLayout cells draw them.

Matching
~~~~~~~~

The injected charge is Cinj times the plate step, so the test-mode gain rests
on the ratio of Cinj to the CSA's 9 pF feedback capacitor. Cinj is drawn as a
single square device of the schematic's size, which keeps its perimeter term
(8 fF) equal to the one in the inject bench's ratio. The extraction adds 3.9 fF
of fringe between ``in`` and ``plate``, which acts as part of Cinj and raises
it by 0.1 %, and 7.2 fF from ``in`` to vss, which only adds to the 40 pF pad.

What the extraction adds
~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts capacitance only. The schematic carried estimated wire loads
(cw\_ capacitors, 87 fF in all), which are removed now that the extraction
supplies them. The extracted netlist holds 600 fF of wiring, 356 fF of it to
vss and vddd and 244 fF between signal nets, mostly neighbouring tracks of the
channel.

==============  =========  ==========
Net             Estimated  Extracted
==============  =========  ==========
plate           20 fF      85 fF
in              none       11 fF
ggnd            5 fF       54 fF
gpre            5 fF       64 fF
gtst            5 fF       54 fF
gpreb           5 fF       36 fF
gtstb           5 fF       41 fF
agnd            2 fF       48 fF
apre            2 fF       42 fF
atst            2 fF       38 fF
==============  =========  ==========

The gate tracks are long because the break-before-make gates read all three
switch gates.

Checks
~~~~~~

Every figure in this section comes from runs on 2026-12-22 at commit 892d6bd
with the layout files in place. ``signoff run signoff/puma_csa.toml`` ended
SIGNOFF OPEN, with these results:

=====================  ==============================================================
Check                  Result
=====================  ==============================================================
drc                    no violation in the kit's KLayout decks (main and maximal)
lvs                    62 devices and 7 ports match
pex                    600 fF of wiring, 18480 um\ :sup:`2` of cell
faults                 injector_switch_width caught by lvs (XMSG drawn 20 um wide)
stability (typical)    68.1 deg
stability (slow_cold)  72.5 deg
stability (slow_hot)   69.9 deg
stability (fast_hot)   64.0 deg
=====================  ==============================================================

In that run the stability row still simulated the CSA core's schematic, which
was not drawn yet (with the sampling gate, DAC and comparator as schematics
through bench/stability_csa.sp). The CSA core's own checks are further down.

The extracted injector was also put into the channel's benches through its
layout key in signoff/puma.toml. The inject bench (``signoff sim
signoff/puma.toml inject --corner typical --samples 0``) and the enc bench at
typical and fast_hot were run on the schematic with its estimated loads, and
again on the extracted netlist:

==========================  ====================  ====================
Figure                      Schematic             Extracted
==========================  ====================  ====================
inject error, typical       -1.62 LSB             -1.62 LSB
codes (pedestal, 2 pC)      32, 444               32, 444
sampled 2 pC, typical       486.63 mV             486.65 mV
enc, typical                3944 e                3944 e
enc, fast_hot               4554 e                4554 e
==========================  ====================  ====================

Both enc runs printed enc_e, but ngspice then reported a missing vector in the
bench's comparator lines (comparator_window_ns), which voids a run, so signoff
judged no enc figure and the values above are read from the runs' logs.

CSA core
--------

.. image:: layout_puma_csa_core.png

The core is drawn as two rows, 530 um by 156 um (82,640 um\ :sup:`2`). The
upper row holds the signal path from the input to the PMOS cascode, and the
lower row holds the bias, the two boosters, the load source and the NMOS
cascode. The two rows meet at the right-hand end, where fold and out cross
from one row to the other, so both nets stay short. The output load capacitors
are not part of the core and stay in the schematic of puma_csa.

Floorplan
~~~~~~~~~

Both rows are drawn from left to right in this order:

=====  ================================  ===============================================
Row    Group                             Devices
=====  ================================  ===============================================
upper  Reset driver and switch           XMIP, XMIN, XMGP, XMGN, XMR, XRR
upper  Feedback capacitor                XCF1, XCF2
upper  Input device and its cascode      XM1 (first half), XM1C, XM1 (second half)
upper  Gate filters                      XRICF, XCICF, XRPF, XCPF
upper  Folding source and PMOS cascode   XMF, XMCF
lower  PMOS mirrors from pb              XMPB0, XMPB1, XMPB2, XMBK1, XMBK2
lower  References                        XRFR, XRMR, XMNB5, XRIC
lower  NMOS mirrors from ibias           XMNB0, XMNB1, XMNB4, XMTT, XMTK, XMBT
lower  Bottom booster                    XMBS1, XMBS2, XRBF, XCBF, XMBN1, XMBN2, XMBP1, XMBP2
lower  Load source and NMOS cascode      XRNF, XCNF, XML, XMCL
lower  Top booster                       XRFRF, XCFRF, XMTA, XMTB, XMTPA, XMTPB, XCTC, XMTS
=====  ================================  ===============================================

Each row has its own channel of Metal3 tracks below it, wired as in the
injector. A net that both rows use has a Metal4 column beside the rows that
joins its two tracks: fold, out, pcd, vss and vdda on the right, and pb and
icr on the left, where their mirrors are. The ports are labelled on Metal3 at
the left ends of their tracks.

The long rhigh filter resistors are folded into straight strips in one guard
ring, joined in series on Metal2 at alternate ends: 800 um as 15 strips of
53.335 um (XRPF, XRNF), and 600 um as 11 strips of 54.545 um (XRICF, XRFRF,
XRBF). XRFR (85 um) and XRIC (100 um) are three rppd strips each. No resistor
is bent. LVS merges series resistors, so the schematic keeps one resistor for
each, and every drawn total is within 0.01 % of its schematic length.

Every drain and source strip of the core has one Via1 at its lower end, and
its Metal2 stub leaves from there. The generator's own strip vias are turned
off, so that no Metal2 runs along a strip next to the strips of the other
terminal. This took the coupling from fold to out along XMCF from 228 fF to
131 fF. The injector keeps the generator's vias.

In the upper row the in track is the second from the top, right under fold,
so that the reset switch's stubs to in stay short and run beside its swm
stubs for only a few microns.

Matching
~~~~~~~~

===========================  ===================================================================
Devices                      Arrangement
===========================  ===================================================================
XM1 and XM1C                 XM1 in two halves of 30 fingers on either side of XM1C, so both
                             share one centroid
NMOS mirrors from ibias      15 single-finger cells, all with L = 2 um and the same orientation,
                             in the order TK BT TT NB1 TK BT NB4 NB0 TT BT TK NB1 TT BT TK
PMOS mirrors from pb         five single-finger cells in the order PB1 BK1 PB0 BK2 PB2
CF                           two 54.72 um halves side by side, mirrored about the gap between
                             them, with their bottom-plate vias on the outer edges
Booster pairs                XMTA and XMTB, XMTPA and XMTPB, XMBN1 and XMBN2, XMBP1 and XMBP2
                             side by side in the same orientation
===========================  ===================================================================

The diodes (XMNB0 and XMPB0) sit in the middle of their mirrors. Every finger
keeps the schematic's finger width, which is why XMTT's fingers are 22.235 um
among the 13.3 um ones, and XMPB0 and XMBK1 are single 10 um fingers among
5 um ones. Two 5 um fingers for XMPB0 and XMBK1 pass LVS too, but the model's
width terms then move the bias (the baseline at slow_hot by 1 mV). Note that
every cell has its own guard ring, so the mirrors are interdigitated cell by
cell rather than finger by finger in one diffusion. This costs area but gives
every finger the same surroundings.

What the extraction adds
~~~~~~~~~~~~~~~~~~~~~~~~

The schematic carried 314 fF of estimated wire loads (cw\_ capacitors), which
are removed now that the extraction supplies them. The extracted netlist holds
2517 fF of wiring, 1879 fF of it to vss, vdda and vddd and 638 fF between signal
nets. This includes the metal over the source and drain strips of the
multi-finger devices, which the device models leave out.

=======  =========  ================  ================
Net      Estimated  Extracted to the  Extracted in all
                    supplies
=======  =========  ================  ================
in       40 fF      61 fF             90 fF
out      60 fF      157 fF            356 fF
fold     30 fF      84 fF             275 fF
drn      15 fF      171 fF            198 fF
mid      30 fF      44 fF             107 fF
pcd      15 fF      110 fF            177 fF
ncd      15 fF      16 fF             60 fF
pbf      10 fF      114 fF            138 fF
nbf      10 fF      157 fF            194 fF
ibias    10 fF      105 fF            151 fF
=======  =========  ================  ================

The largest coupling is 131 fF between fold and out, most of it along the 80
interleaved strips of the PMOS cascode XMCF. It lies across the cascode, in
the direction that the signal flows. The drain strips of XM1 next to its
source strips give drn most of its 171 fF to vss.

Two couplings act as extra feedback capacitance, because they join in to
nodes that follow out during amplification: 10.2 fF from in to out, almost
all of it the fringe that Magic extracts between the plates of each CF half
(5.5 fF for a lone 54.72 um cap_cmim), and 8.0 fF from in to swm, along the
reset switch. Together they add 0.2 % to CF and take the same share off the
injected gain. With the generator's strip vias, and in lower in the channel,
they were 26.5 fF.

Checks
~~~~~~

Every figure in this section comes from runs on 2026-12-22 at commit 5b4cb42.
``signoff run signoff/puma_csa.toml`` ended SIGNOFF PASS, with these results:

=====================  ==============================================================
Check                  Result
=====================  ==============================================================
drc                    no violation in the kit's KLayout deck
lvs                    51 devices and 7 ports match
pex                    2517 fF of wiring, 82,641 um\ :sup:`2` of cell
faults                 injector_switch_width caught by lvs (XMSG drawn 20 um wide)
stability (typical)    67.4 deg
stability (slow_cold)  71.6 deg
stability (slow_hot)   68.9 deg
stability (fast_hot)   63.0 deg
=====================  ==============================================================

The channel's benches were run on the extracted core through its layout key
in signoff/puma.toml (``signoff sim signoff/puma.toml BENCH --corner CORNER
--samples 0``), and again with the layout key taken away and the schematic
with its estimated loads, both times at the same commit:

============================  ================  ==========  ==========
Figure                        Limit             Schematic   Extracted
============================  ================  ==========  ==========
stability, fast_hot           at least 60 deg   63.08 deg   63.03 deg
settle, slow_hot              at most 0.5 LSB   0.021 LSB   0.029 LSB
enc, fast_hot                 at most 4000 e    3983 e      3995 e
enc, slow_hot                 at most 4000 e    3902 e      3920 e
inject error, typical         within 3 LSB      -1.62 LSB   -1.62 LSB
sampled 2 pC step, typical                      222.18 mV   221.62 mV
============================  ================  ==========  ==========

The injected step is 0.56 mV (0.25 %, about 1 LSB) smaller on the extracted
core, mostly because of the 0.2 % of extra feedback capacitance above. The
inject error counts whole codes, and here the pedestal and the half-scale
code both moved down by one (33 and 445 on the schematic, 32 and 444
extracted). enc at fast_hot was left 5 e under its limit then; since the
enc bench counts the pins and the DAC's switches at the decisions, the row
is missed (signoff/pending).
