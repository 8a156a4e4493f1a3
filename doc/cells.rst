Cells
=====

Every cell is drawn by the generator in ``mesoring/cells/`` on the template of ``doc/template.rst``. The
unit of drive is the kit's inv_1 pair, an NMOS finger of 0.74 um and a PMOS finger of 1.12 um at 0.13 um
length. A stage of drive N is N such fingers on one diffusion a ring, sources and drains alternating, with
the gates joined by a poly strap inside each ring and by a Metal1 column across the middle bars. In an
inverter that column and its two gate contacts sit on the A pin's track, as far from the drains as the ring
allows (see Inverter input below). The drains of a stage are joined on Metal1 along the via row, except in
the long stages of inv_x8 and inv_x16 (see Long stages). A cell is as many whole sites as its diffusions
need with the template's margin at both ends.

Central cells
-------------

Sizes are the drawn ones, and areas are the ``CELL.area_um2`` figures of ``signoff run
signoff/mesoring.toml`` in ``.ci/run`` on a fresh clone of commit c36a76f. Kit areas are from the kit's
LEF.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - sites
     - size, um
     - area, um2
     - kit twin
     - kit area, um2
     - ratio
   * - inv_x1
     - Y = !A
     - 4
     - 1.92 x 5.04
     - 9.68
     - sg13g2_inv_1
     - 5.44
     - 1.78
   * - inv_x4
     - Y = !A
     - 7
     - 3.36 x 5.04
     - 16.93
     - sg13g2_inv_4
     - 10.89
     - 1.56
   * - buf_x8
     - X = A
     - 15
     - 7.20 x 5.04
     - 36.29
     - sg13g2_buf_8
     - 23.59
     - 1.54
   * - clkbuf_x16
     - X = A, balanced edges
     - 26
     - 12.48 x 5.04
     - 62.90
     - sg13g2_buf_16
     - 45.36
     - 1.39
   * - tiehi
     - L_HI = 1
     - 4
     - 1.92 x 5.04
     - 9.68
     - sg13g2_tiehi
     - 7.26
     - 1.33
   * - tielo
     - L_LO = 0
     - 4
     - 1.92 x 5.04
     - 9.68
     - sg13g2_tielo
     - 7.26
     - 1.33
   * - fill
     - none
     - 1
     - 0.48 x 5.04
     - 2.42
     - sg13g2_fill_1
     - 1.81
     - 1.33

Second drives
-------------

The second drives are built on the same template, generator and characteriser, and are judged by
``signoff/drives.toml`` after ``signoff/mesoring.toml`` has not failed in the same run. Their Liberty is
``mesoring_drives_CORNER.lib`` beside ``mesoring_CORNER.lib``. Areas are width times 5.04 um, as the LEF
gives them, and kit areas are from the kit's LEF.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - sites
     - size, um
     - area, um2
     - kit twin
     - kit area, um2
     - ratio
   * - inv_x2
     - Y = !A
     - 5
     - 2.40 x 5.04
     - 12.10
     - sg13g2_inv_2
     - 7.26
     - 1.67
   * - inv_x8
     - Y = !A
     - 11
     - 5.28 x 5.04
     - 26.61
     - sg13g2_inv_8
     - 18.14
     - 1.47
   * - inv_x16
     - Y = !A
     - 20
     - 9.60 x 5.04
     - 48.38
     - sg13g2_inv_16
     - 34.47
     - 1.40
   * - buf_x2
     - X = A
     - 7
     - 3.36 x 5.04
     - 16.93
     - sg13g2_buf_2
     - 9.07
     - 1.87
   * - clkbuf_x4
     - X = A, balanced edges
     - 9
     - 4.32 x 5.04
     - 21.77
     - sg13g2_buf_4
     - 14.52
     - 1.50

The ring costs a fixed margin of about 0.7 um of width and the taps' height, so the ratio falls with
drive, from 1.78 for inv_x1 to 1.40 for inv_x16.

Design choices
--------------

.. list-table::
   :header-rows: 1

   * - cell
     - first stage, fingers
     - second stage, fingers
     - NMOS finger, um
     - PMOS finger, um
     - P/N
     - reason
   * - inv_x1, inv_x2, inv_x4, inv_x8, inv_x16
     - 1, 2, 4, 8, 16
     -
     - 0.74
     - 1.12
     - 1.51
     - the kit's inv_1 pair, so that the study compares rings and not sizing
   * - buf_x2
     - 1
     - 2
     - 0.74
     - 1.12
     - 1.51
     - the stages of sg13g2_buf_2
   * - buf_x8
     - 3
     - 8
     - 0.74
     - 1.12
     - 1.51
     - the stage ratio of sg13g2_buf_8 (2.7), for a like-for-like comparison
   * - clkbuf_x4
     - 1
     - 4
     - 0.74
     - 1.60
     - 2.16
     - equal rise and fall delay, below
   * - clkbuf_x16
     - 5
     - 16
     - 0.74
     - 1.60
     - 2.16
     - equal rise and fall delay, below
   * - tiehi, tielo
     - 1 (holding diode)
     - 1 (output)
     - 0.74
     - 1.12
     - 1.51
     - the unit pair, which fits the smallest cell of four sites

The two stages of a buffer sit on separate diffusions, one Act.b apart, because the first stage's drains
and the second stage's sources cannot share a column. The first stage's drains reach the second stage's
gate column along the via row, above the first stage's source columns, which carry no Metal1 there.

Inverter input
~~~~~~~~~~~~~~

The rings cost input capacitance, because the gate poly of each diffusion stays inside its own ring. Each
stage has two contacted poly straps, one above the NMOS and one below the PMOS, and a Metal1 bridge that
joins them across both middle bars. On the extraction of commit 3150d72 inv_x1 carried 0.20 fF from A to
VDD, 0.28 fF to VSS and 0.23 fF to Y, where sg13g2_inv_1 carries 0.11, 0.18 and 0.07 fF, and the Miller
effect doubles the A-to-Y part. The drain column ran beside the bridge at one finger pitch (0.35 um of
space), and on inv_x2 the Y pin took the track between them.

The inverters are now drawn so that input and output face each other as little as the ring allows:

- Both gate contacts and the bridge sit on the A pin's track (x = 0.48 um), left of the first source
  column, so that the bridge is one site further from the drains.
- In inv_x1 the drain column steps over to the Y track (x = 1.44 um) between the NMOS and the PMOS, so that
  the two columns that cross the middle bars are 0.80 um apart. In inv_x2 the same step would come within
  M1.b of the second source column, so it is not made.
- Where two tracks are equally near the drains, the output pin takes the one away from the input.

Magic's extraction of inv_x1 then gives 0.20 fF to VDD, 0.29 fF to VSS and 0.14 fF to Y. The bench
``tb/input_capacitance.py`` measures each inverter and its kit twin alike, on the netlists of ``signoff
extract``: both inputs are driven by the same 40 ps ramp with the fanout-of-one load on each output, and the
charge of each edge over the swing is averaged, which is the Liberty's ``capacitance``. The
``INV_input_capacitance`` rows hold own over kit to at most 1.08 at every CI corner, those of inv_x2,
inv_x8 and inv_x16 in ``signoff/drives.toml`` and that of inv_x4 in ``signoff/mesoring.toml``. The row of
inv_x1 in ``signoff/mesoring.toml`` is a stretch row, printed in every run, because it misses and the
locked pending list has no row under which a miss of the central configuration could stand (signoff
refuses a binding row in ``signoff/drives.toml`` over a bench that holds no cell of that file). The
figures below are from ``signoff sim`` of those benches in the working tree of commit 55b9731. The
figures before the change are the committed Liberty of commit 3150d72.

.. list-table::
   :header-rows: 1

   * - cell
     - before, typical
     - typ_1p20V_27C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - inv_x1
     - 3.61 fF, 1.166
     - 3.43 fF, 1.109
     - 3.31 fF, 1.113
     - 3.55 fF, 1.104
   * - inv_x2
     - not built
     - 6.43 fF, 1.076
     - 6.19 fF, 1.079
     - 6.68 fF, 1.073
   * - inv_x4
     - 12.41 fF, 1.016
     - 12.26 fF, 1.004
     - 11.79 fF, 1.004
     - 12.76 fF, 1.004
   * - inv_x8
     - not built
     - 25.14 fF, 1.056
     - 24.19 fF, 1.058
     - 26.13 fF, 1.054
   * - inv_x16
     - not built
     - 49.85 fF, 1.068
     - 47.97 fF, 1.071
     - 51.85 fF, 1.065

inv_x1 moved from 16.6 % to 10.9 % over sg13g2_inv_1 at the typical corner, and it still misses the
8 % target at every corner. What is left sets the floor. The gate
charge is the kit's to within the extraction, because the devices are the kit's pair. The wiring on A is
0.63 fF against the kit cell's 0.36 fF, or 0.77 fF against 0.43 fF with A to Y counted twice. Most of the difference is the second gate
contact with its poly pad and the 1.5 um bridge across both middle bars and the NWell edge, which the rings
require and which add 0.2 fF to the rails alone, 6 % of sg13g2_inv_1's input. The remaining 0.14 fF to Y,
twice the kit cell's 0.07 fF, was not split further by shape. A strap narrowed to the gate length away
from its contact pads took off another 0.01 fF, and the notches it left between pad and
finger failed Gat.b in the kit's deck (hybrid-row DRC, 16 of 25 stacks), so it was not kept. From x4 up
the two straps and the bridge are shared by more fingers, and the ratio falls to 1.00 to 1.07.

Long stages
~~~~~~~~~~~

From x8 up a poly strap fed from one end is long: 16 fingers are 8.2 um of strap. Each strap of inv_x8 and
inv_x16 is therefore contacted on the A track and at every eighth source column (x8: one more feed at
the right end, x16: two), and each feed has its own Metal1 column across the middle bars, in the space above
a source column that carries no Metal1 there. The feeds are joined by a Metal2 bar on the via row through the
A pin. The drain columns cannot then meet on the via row, so they are joined by a Metal2 bar one pin length
below it, over the NMOS drains, which carries the Y pin. Both bars are LEF obstructions, and the pins are
the usual Metal2 stubs on the kit's tracks.

The choice was made on Magic's "rc" extraction, which carries the strap's resistance, against the "c"
extraction that the characteriser and signoff use. The bench is ``study/gate_feed/INV_fo1.spice`` (40 ps
input slew, fanout-of-one load), run by ``signoff sim study/gate_feed/c.toml`` and
``study/gate_feed/rc.toml`` at the typical corner in the working tree of commit 55b9731. The other two
variants were built in a copy of that tree with ``FEED`` set to 32 (one contact, on the A track, and the
drains on the via row) and to 4.

.. list-table::
   :header-rows: 1

   * - feeds
     - inv_x8 rise / fall, c, ps
     - inv_x8 rise / fall, rc, ps
     - inv_x16 rise / fall, c, ps
     - inv_x16 rise / fall, rc, ps
   * - one, on the A track
     - 37.07 / 34.36
     - 37.75 / 35.06
     - 37.01 / 34.31
     - 38.24 / 35.54
   * - every 8 fingers (chosen)
     - 37.32 / 34.57
     - 37.73 / 35.01
     - 37.32 / 34.57
     - 37.87 / 35.14
   * - every 4 fingers
     - 37.53 / 34.74
     - 37.88 / 35.11
     - 37.53 / 34.74
     - 37.97 / 35.21

With one feed the resistance adds 3.3 % to inv_x16's rise delay, with a feed every eight fingers 1.5 %,
which includes the resistance of the source and drain wiring that every variant has. Feeds every four
fingers add more Metal1 beside the drains than they save in poly. On the "c" netlists, from which our
Liberty is made, inv_x8 gives 37.3 ps rising and 34.5 ps falling at its fanout-of-one load (36 fF) and
40 ps, and inv_x16 37.3 ps and 34.6 ps at 72 fF, beside 37.3 / 34.5 ps and 37.0 / 34.3 ps of the twin
runs of sg13g2_inv_8 and sg13g2_inv_16 (``.venv/bin/python study/fo1_delays.py`` on the build of commit
55b9731). The buffers' second stages (buf_x8, clkbuf_x16) are still fed from one end, through net1.

Balanced clock buffers
~~~~~~~~~~~~~~~~~~~~~~

A clock buffer must delay both edges alike, or the tree's duty cycle drifts with every level. With the
kit's PMOS finger of 1.12 um the second stage pulls up more weakly than it pulls down, so the PMOS finger
of both stages is widened to 1.60 um, which is still short of the ntap ring by Gat.c and Gat.d. The first
stage has 5 fingers, a stage ratio of 3.2. The figures are from ``tb/clkbuf_x16_edges.spice`` (40 ps input
slew, 20 to 80 %, and the 72 fF that is the x16 fanout-of-one load), run by ``signoff sim
signoff/mesoring.toml clkbuf_x16_edges --corner typ_1p20V_27C`` on Magic's extraction of each variant. The
other variants were built in a copy of the working tree with their values set in ``BUFFERS``
(``mesoring/cells/buffer.py``).

.. list-table::
   :header-rows: 1

   * - first stage, fingers
     - PMOS finger, um
     - sites
     - rise delay, ps
     - fall delay, ps
     - rise less fall, ps
   * - 5
     - 1.12
     - 26
     - 75.3
     - 82.4
     - -7.2
   * - 4
     - 1.60
     - 25
     - 83.7
     - 84.6
     - -0.9
   * - 5 (chosen)
     - 1.60
     - 26
     - 76.4
     - 77.3
     - -0.9
   * - 6
     - 1.60
     - 27
     - 70.8
     - 71.8
     - -1.0

Five fingers are 9 % faster than four for one more site, and six gain another 7 % for one more site and
20 % more input capacitance. At the slow and fast corners the chosen cell gives +0.5 ps and +0.8 ps
(``signoff sim signoff/mesoring.toml clkbuf_x16_edges`` at commit c36a76f). The
bench stays in ``signoff/mesoring.toml`` with a stretch row, ``clkbuf_x16_edge_difference``, so that
every sign-off run prints the difference at each corner.

clkbuf_x4 is balanced the same way, with its own stage ratio, by ``tb/clkbuf_x4_edges.spice`` (40 ps input
slew and 18 fF, the x4 fanout-of-one load), run by ``signoff sim signoff/drives.toml clkbuf_x4_edges
--corner typ_1p20V_27C`` in the working tree of commit 55b9731, each variant set in ``BUFFERS`` and built
there.

.. list-table::
   :header-rows: 1

   * - first stage, fingers
     - PMOS finger, um
     - sites
     - rise delay, ps
     - fall delay, ps
     - rise less fall, ps
   * - 1
     - 1.12
     - 9
     - 85.1
     - 94.8
     - -9.6
   * - 1 (chosen)
     - 1.60
     - 9
     - 87.2
     - 87.9
     - -0.7
   * - 2
     - 1.12
     - 10
     - 65.4
     - 69.7
     - -4.3
   * - 2
     - 1.60
     - 10
     - 64.9
     - 66.0
     - -1.0

Two first-stage fingers would be 25 % faster for one more site, and would double the input capacitance
that a clock tree's upper level drives. One finger keeps the input near sg13g2_buf_4's, which also has one,
and its delay near that of the twin run of sg13g2_buf_4 (86.1 ps rising and 76.8 ps falling), so one finger
is kept. At the slow and fast corners the chosen cell gives +2.0 ps and +1.2 ps. The stretch row
``clkbuf_x4_edge_difference`` of ``signoff/drives.toml`` prints the difference at every corner in every
sign-off run.

Tie cells
~~~~~~~~~

No gate is tied straight to a rail. In tiehi a diode-connected NMOS holds the gate of the output PMOS low,
and in tielo a diode-connected PMOS holds the gate of the output NMOS high. The diode's drain joins the
shared gate column at its own gate contact, and the output drain runs to the via row, where L_HI or L_LO
lands on Metal2.

Fill
~~~~

The fill cell is one site wide and has no device. Its ptap and ntap regions are solid, the outline of the
rings without their holes, so that a run of fill between two cells keeps both rings closed. Its CDL lists
the two taps with the area and perimeter of those solid regions.

Its only VDD-to-VSS path is the junction between its NWell and the substrate, which Magic's extraction does
not carry. ``tb/fill_leakage.spice`` therefore adds the drawn NWell (1.26 um by 3.38 um) as the kit's
``ddnwpsub`` diode, and lowers ngspice's gmin, which
would otherwise put about 1.2 pA across each of the model's four junctions. ``ddnwpsub`` is the substrate
junction of the kit's isolbox device. The kit models no plain NWell diode, so the figures below are an
estimate by the nearest model. The ``fill_leakage`` row of
``signoff/mesoring.toml`` holds it to at most 1 nA at every corner. The figures below are from
``signoff sim signoff/mesoring.toml fill_leakage`` at commit c36a76f.

.. list-table::
   :header-rows: 1

   * - corner
     - leakage
   * - typ_1p20V_27C
     - 1.2 fA
   * - slow_1p08V_125C
     - 36.8 pA
   * - fast_1p32V_m40C
     - 5.6 aA, the lowered gmin and not the junction
