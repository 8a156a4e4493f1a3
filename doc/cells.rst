Cells
=====

Every cell is drawn by the generator in ``mesoring/cells/`` on the template of ``doc/template.rst``. The
unit of drive is the kit's inv_1 pair, an NMOS finger of 0.74 um and a PMOS finger of 1.12 um at 0.13 um
length. A stage of drive N is N such fingers on one diffusion a ring, sources and drains alternating, with
the gates joined by a poly strap inside each ring and by one Metal1 column across the middle bars. The
drains of a stage are joined on Metal1 along the via row. A cell is as many whole sites as its diffusions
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
   * - inv_x1, inv_x4
     - 1, 4
     -
     - 0.74
     - 1.12
     - 1.51
     - the kit's inv_1 pair, so that the study compares rings and not sizing
   * - buf_x8
     - 3
     - 8
     - 0.74
     - 1.12
     - 1.51
     - the stage ratio of sg13g2_buf_8 (2.7), for a like-for-like comparison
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

Balanced clock buffer
~~~~~~~~~~~~~~~~~~~~~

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
