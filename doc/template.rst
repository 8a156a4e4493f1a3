Cell template
=============

Every Mesoring cell is drawn on one template. It sets the site, the rails, the pin tracks, the two guard
rings and the wells and implants around them, so that any two cells abut and any cell can be checked by
the same ring check. The numbers below are the whole contract between the generator
(``mesoring/template.py``), the LEF writer, the flows and the ring check. Each is given once, with the
kit rule that sets it, and ``tests/test_template.py`` holds this table equal to the code.

Sites and rows
--------------

``MesoSite`` is one Metal2 pitch wide and twelve Metal1 tracks high. The rings fit in twelve tracks, so no
thirteenth was needed. Cells of this site never share a row with the kit's cells. Blocks that mix both
use ``MesoHybrid``, which is ``ROWPATTERN CoreSite N MesoSite FS``, one kit row and one flipped Mesoring
row sharing the VDD rail. Both sites are written to ``mesoring_sites.lef``.

Rails and pins
--------------

VSS runs along the bottom edge and VDD along the top, both on Metal1 and centred on the edge, as wide as
the kit's rails and the flow's follow-pin stripes. Signal pins are vertical Metal2 strips on the kit's
Metal2 tracks at x = 0.48 k (k of 1 or more), never on a cell edge, so that kit pins and ours sit on the
same tracks in a mixed block. Each pin drops to Metal1 through one Via1 on the via row, which lies
between the two middle ring bars where no strap runs. Every other piece of metal is in the LEF's OBS.

Rings
-----

The NMOS sits inside a closed ptap ring and the PMOS inside a closed ntap ring in NWell. Each ring has four
bars:

- an outer bar centred on the rail, contacted to it once a site at x = 0.24 + 0.48 k,
- two vertical bars centred on the cell's side edges, so that abutted cells share them as rows share a
  rail,
- an uncontacted middle bar between the devices, which the input and output cross on Metal1.

The rail contacts sit where every ``sg13g2_stdcell`` cell taps its rails. In a ``MesoHybrid`` row pair
a kit row shares a rail with ours, and contacts at x = 0.48 k stood 0.08 um from the kit's, against the
0.18 um of Cnt.b (design review R11). With both sets in one phase they coincide. The vertical bars are
contacted from one contact pitch above the rail line, which keeps their first contact 0.197 um
(corner to corner) from the nearest rail contact, and they carry Metal1 straps into the rail, so that the
middle bar reaches its rail through the side bars, Cont and Metal1. In a row every site still has one
rail contact on each ring and each side bar as many contacts as before. A cell alone has one contact
fewer on each ring, because the rail line held one contact more than the cell has sites (two of them on
the corners that neighbours share) and now holds one a site.

A strap straddles the cell edge in the same way as its bar, and in a row the two halves meet. The gate
poly of each device stays inside its own ring, where a poly strap joins the fingers and is contacted
above source column 0. The input crosses both middle bars on Metal1 from one gate contact to the other.

Wells and implants
------------------

NWell covers the whole upper part across the full width, from a fixed edge above the ptap middle bar to
beyond the VDD rail. pSD covers the ptap ring (a band under VSS, the side bars and a band over the middle
bar) and a band over the PMOS. n+ is Activ outside pSD, as in the kit's cells. nSD (7/0) is never drawn,
because it hides the ntap from the kit's LVS (see the design review, R6).

Tap recognition
---------------

The kit's KLayout LVS extracts a ``ptap1`` only where its Substrate marker (40/0) and a ``sub!`` label on
TEXT (63/0) are present, and an ``ntap1`` only in NWell labelled ``well``. Every cell therefore draws the
Substrate marker exactly over the ptap ring, never over a gate, because the deck drops any MOS under the
marker, and both labels on TEXT. The CDL lists ``R0 VSS sub! ptap1`` and ``R1 VDD well ntap1`` with area
and perimeter worked out from the numbers below, not measured from the drawing, so a gap in a drawn ring
shows up as an area mismatch. For a cell of width W (all in um):

- ptap1 area = (W + 0.30)(1.96) - (W - 0.30)(1.51), perimeter = 2(W + 0.30 + 1.96) + 2(W - 0.30 + 1.51)
- ntap1 area = (W + 0.30)(2.90) - (W - 0.30)(2.45), perimeter = 2(W + 0.30 + 2.90) + 2(W - 0.30 + 2.45)

Table
-----

Heights are measured from the VSS rail centre. Widths across the cell are measured from its left edge.

=================== ======== ==================================================================
item                value um set by
=================== ======== ==================================================================
site_width          0.48     Metal2 pitch of the kit's tech LEF (CoreSite width)
track               0.42     Metal1 pitch of the kit's tech LEF
height              5.04     12 Metal1 tracks; the rings fit, so no 13th track
rail_width          0.44     the kit's rail and follow-pin width
pin_width           0.2      Metal2 WIDTH of the kit's tech LEF (M2.a)
pin_pitch           0.48     Metal2 tracks at x = 0.48 k, offset 0
tap_bar             0.3      Cnt.a + 2 Cnt.c: a contacted bar
middle_bar          0.15     Act.a: the middle bars carry no contact
tap_psd_enclosure   0.03     pSD.c1
contact_pitch       0.34     Cnt.a + Cnt.b
rail_contact_phase  0.24     rail contacts at x = 0.24 + 0.48 k, where the kit's cells tap their rails (Cnt.b in MesoHybrid rows)
strap_contact_start 0.34     side-bar contacts start one contact pitch from the rail line
nmos_bottom         0.48     pSD.j from the bottom pSD band (bar/2 + pSD.c1)
nmos_width          0.74     the kit's inv_1 NMOS finger
nmos_gate_contact   1.36     Cnt.e above the NMOS
ptap_middle         1.66     Cnt.e above the gate contact (Gat.d is met with it)
psd_middle_width    0.31     pSD.a over the ptap middle bar
nwell_edge          2.05     NW.f above the ptap middle bar
ntap_middle         2.29     NW.e above the NWell edge
pmos_gate_contact   2.58     Cnt.e above the ntap middle bar
pmos_bottom         2.88     Cnt.e above the gate contact
pmos_width          1.12     the kit's inv_1 PMOS finger
gate_length         0.13     Gat.a1 and Gat.a2
nwell_overhang      0.24     NW.e around the ntap bars
finger_pitch        0.51     Cnt.a + 2 Cnt.f + Gat.a1
device_margin       0.36     bar/2 + pSD.c1 + pSD.d from the cell edge to N+ or P+ Activ
via_row             2.05     Via1 of each pin centred on the NWell edge, between the middle bars
pin_length          1.05     two and a half Metal1 tracks of Metal2
=================== ======== ==================================================================

A cell is as many sites wide as its diffusion needs with ``device_margin`` on both sides. The drives are
fingers of the kit's inv_1 pair, so the inverters are:

========= ====== ======= ==================== =========================
cell      sites  width   area um2             kit twin, area um2
========= ====== ======= ==================== =========================
inv_x1    4      1.92    9.68                 sg13g2_inv_1, 5.44
inv_x4    7      3.36    16.93                sg13g2_inv_4, 10.89
========= ====== ======= ==================== =========================
