Shift chain
===========

The shift chain is the test chip's configuration register. Bits enter on ``sin`` and shift through 64
kit flip-flops to ``sout``. While ``update`` is high, each clock edge copies the shift stage into a second
bank of 64 flip-flops that drives ``cfg[63:0]``, so a new setting shifts in while the outputs hold still.
The first bit shifted in ends up in ``cfg[63]``. ``rst_n`` clears both stages at once and is released
through a two-flop synchroniser, so the chain leaves reset on the second clock edge after ``rst_n`` rises.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``clk``
     - in
     - clock, 10 ns period
   * - ``rst_n``
     - in
     - asynchronous reset, active low, released through two flip-flops
   * - ``sin``
     - in
     - serial data, sampled on the rising edge
   * - ``update``
     - in
     - copies the shift stage into ``cfg`` on the rising edge while high
   * - ``sout``
     - out
     - last bit of the shift stage
   * - ``cfg[63:0]``
     - out
     - update stage

The RTL is ``rtl/shift_chain.v`` and the testbench ``tb/shift_chain_tb.sv``. The specification's limits are
in ``signoff/shift_chain.limits.toml``. The chain is signed off as a block by
``signoff run signoff/shift_chain.toml``.

Implementation
--------------

Synthesis maps all 130 registers to ``sg13g2_dfrbpq_1`` and the update stage's enables to 64
``sg13g2_mux2`` cells. It also drives ``update`` through seven ``clkbuf_x16``, which the flow's buffer
removal takes out again during global placement, so that every clock buffer in the routed chain belongs
to the tree. Every logic cell and every buffer that the flow adds is a kit cell on a CoreSite row. Our
cells are the clock tree, one ``tiehi`` for the synchroniser's constant input and the ``fill`` of the
MesoSite rows.

The flow is OpenROAD-flow-scripts on the ihp-sg13g2 platform (``flow/shift_chain/config.mk``,
``make PDK=ihp-sg13g2 shift-chain``). Its settings are:

- ``PLACE_SITE = MesoHybrid`` on the command line, because the platform sets the site unconditionally.
  The floorplan makes 20 row pairs, each a CoreSite row with a flipped MesoSite row above it, so that the
  two share VDD and each pair meets the next on VSS.
- Our data cells (``inv_x*``, ``buf_x*``) are don't-use. The clock buffers stay usable for the tree, and
  ``flow/post_cts.tcl`` makes them don't-use before timing repair, so every buffer that repair adds is a
  kit cell.
- ``flow/shift_chain/pdn.tcl`` runs Metal1 rails on both row heights (``-followpins`` follows the rows
  themselves), Metal4 straps every 20.16 um and Metal5 straps every 17.64 um as the supply pins.
- ``improve_placement`` stops with "bad optional access" on hybrid rows, so ``ENABLE_DPO = 0``.
- Fill is our ``fill`` and the kit's ``sg13g2_fill_1`` to ``sg13g2_fill_8``, never decap cells.

The clock tree is built from ``CTS_BUF_LIST = clkbuf_x16 clkbuf_x4`` with at most 8 sinks a cluster and
a buffer distance of 100 um. ``CTS_ARGS`` repeats those settings and adds ``clkbuf_x16`` as the root,
``clkbuf_x4`` as the tree buffer and ``-dont_use_dummy_load``. Without that option the tree builder added
six ``sg13g2_inv_1`` dummy loads to the clock nets, and without a tree buffer it used ``clkbuf_x16`` at
every level.

Timing is repaired at the slow and fast corners (``CORNERS = slow fast``, our Liberty in both lists).
The hold margin is 50 ps on top of the SDC's 50 ps hold uncertainty, to cover the difference between the
flow's parasitics and sign-off's extraction. It was chosen before any fault was planted and is not
tuned. After the tree is built, ``flow/post_cts.tcl`` sets ``clock_tree_built``, reads the SDC again so
that the port budgets follow the mean clock arrival, and repairs timing. The flow found no setup or hold
violation. During global placement, repair buffered the two nets with a fanout over 8, the released
reset (129 loads) and ``update`` (64), and added the port buffers.

``flow/shift_chain/shift_chain.sdc`` gives the limits' budgets. The input and output delays count from
``at_mean_arrival clk``, the clock uncertainty is 200 ps for setup and 50 ps for hold, the fanout limit is
8, and cells and nets take 5 % early and late derates. ``rst_n`` is bounded by ``set_max_delay
-ignore_clock_latency 5.0`` with no hold check, because it only reaches the synchroniser.

Sign-off
--------

``signoff/shift_chain.toml`` names the flow's synthesised netlist, ``6_final.odb`` and ``6_final.gds``.
Each locked corner takes our Liberty as ``extra_lib``. Our typical file is characterised at 27 C and
stands at the kit's 25 C typical corner (``typ_1p20V_25C``). ``[platform]`` lists the flow platform's
technology and cell LEF, which the database was made with, beside ours, and the kit's GDS and CDL beside
ours. ``[sim]`` gives our cells' Verilog for gate simulation. The recorded figures are in
``runs/signoff.csv``.

The run at the working tree of commit 5a6f82f ended in SIGNOFF PASS with 27 checks passed (frozen,
macros, rebuilt, levels, goals and faults had nothing to judge). Its main figures follow.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - bench
     - 4 runs, 3909 cycles in the workload, lines and branches 100 %, 30 of 30 mutants caught
   * - cells
     - 130 ``sg13g2_dfrbpq_1``, 64 ``sg13g2_mux2``, 97 ``sg13g2_buf_1``, 33 ``clkbuf_x16``,
       8 ``clkbuf_x4``, 1 ``tiehi``
   * - die and core
     - 182.40 x 194.04 um (35393 um2), core 163.20 x 176.40 um (28788 um2)
   * - cell area and utilisation
     - 10501 um2, 36.5 % of the core
   * - wire
     - 14267 um on Metal2 and Metal3, 2025 vias, no router violation
   * - power in the workload
     - 1.612 mW (clock 0.711 mW, sequential 0.894 mW, leakage 0.15 uW), 63.0 nJ over 39.1 us
   * - IR drop
     - 0.40 mV (0.034 %)

Half the core is MesoSite rows that hold only the tree, the tie and fill, so the utilisation is low by
construction.

Clock tree
----------

The tree has three levels.

.. list-table::
   :header-rows: 1

   * - level
     - buffers
     - fanout
   * - 1 (root)
     - 1 ``clkbuf_x16`` (``clkbuf_0_clk``)
     - 8, the largest
   * - 2
     - 8 ``clkbuf_x4``
     - 4 each
   * - 3 (leaves)
     - 32 ``clkbuf_x16``
     - 4 or 5 flip-flops each

``tests/built/test_shift_chain.py`` reads ``6_final.odb`` and holds the tree to our clock buffers and
to 8 pins a buffer, every own cell to a MesoSite row, every kit cell to a CoreSite row, and every register
of the RTL to one flip-flop.

``mesoring clock-stage`` (``make clock-stage``, ``mesoring/analysis/tree.py``) reads the clock pins in
signoff's own timing session of each corner (its Liberty, database, SPEF and SDC). Latency is taken midway
between early and late arrival, as signoff takes it, and the mean agrees with signoff's figure at every
corner. The figures below are from ``make clock-stage`` on the sign-off run above.

.. list-table::
   :header-rows: 1

   * - corner
     - setup slack
     - hold slack
     - latency (mean, range)
     - skew
     - clock-pin slew
   * - slow_1p08V_125C
     - 4.610 ns
     - 177.8 ps
     - 497.0 ps, 489.8 to 507.7 ps
     - 17.8 ps
     - 30.2 ps
   * - typ_1p20V_25C
     - 4.766 ns
     - 118.4 ps
     - 308.3 ps, 303.3 to 315.3 ps
     - 12.0 ps
     - 19.0 ps
   * - fast_1p32V_m40C
     - 4.846 ns
     - 61.7 ps
     - 203.3 ps, 199.6 to 208.3 ps
     - 8.7 ps
     - 13.2 ps

The least setup slack is the 5 ns bound from ``rst_n`` into the synchroniser at the slow corner. The
worst clocked setup path there runs from ``update`` to ``cfg[36]`` (5.563 ns). The worst hold path is a
shift path (``shift[0]`` to ``shift[1]``) at the fast corner, 61.7 ps against the fourth review's
estimate of 75 to 90 ps.

One stage by hand
-----------------

We take the leaf ``clkbuf_5_20__f_clk`` at the typical corner, on the launch clock of the first path of
signoff's setup report, from the output of the level-2 buffer ``clkbuf_3_5_0_clk`` through the leaf to
the CLK pin of ``release_sync[1]``. The report gives 89.0 ps to the leaf's output (wire into it included)
and 0.5 ps to the CLK pin, 89.5 ps in all, on a rising edge.

- The leaf's input slew is the level-2 output's, 72.3 ps. Its load is the extracted net (8.95 fF of
  wire) and four ``sg13g2_dfrbpq_1`` CLK pins at 2.97 fF rising, 20.83 fF in all.
- Our ``cell_rise`` table of ``clkbuf_x16`` brackets that point with 40 and 96.6 ps and with 16 and 72 fF.
  Across the load (a fraction of 0.0862), the 40 ps row gives 66.18 + 0.0862 x 10.22 = 67.06 ps and the
  96.6 ps row 91.44 + 0.0862 x 10.15 = 92.32 ps. Across the slew (0.571) the delay is
  67.06 + 0.571 x 25.26 = 81.47 ps.
- The Elmore delay of the extracted wire into the leaf is 3.24 ps, and to the CLK pin 0.51 ps, with each
  coupling capacitance taken to ground at its node on the net.
- With the late derate, 1.05 x (3.24 + 81.47 + 0.51) = 89.5 ps against signoff's 89.5 ps (-0.03 %).
  The falling table gives 88.1 ps (-1.5 %).

``make clock-stage`` repeats this for every stage between two clock buffers on that path at all three
corners and fails when one differs from the report by more than 3 % or lies nearer the other edge's
table. The level-2 ``clkbuf_x4`` stages agree within +0.9 to +2.3 %, and their other edge is off by
+5.7 to +6.7 %. The leaf stages agree within 0.03 %, with the other edge off by -1.5 to -3.5 %, because
``clkbuf_x16`` is balanced. A factor of 2 is caught everywhere. A swapped edge is caught by the 3 % limit
at the ``clkbuf_x4`` stages, and at every stage by the rule that the worked edge lie nearer than the
other.

Run times
---------

``make PDK=ihp-sg13g2 shift-chain JOBS=4`` took 115 s of wall time and 155 s of CPU for the flow, and its
test 5 s. The sign-off run took 112 s of wall time and 8.2 minutes of CPU on 4 workers. Their cost in CI
is in the README's CI table.
