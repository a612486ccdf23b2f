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
