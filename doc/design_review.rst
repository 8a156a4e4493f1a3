Design review
=============

A first review of the plan, before any layout was drawn, looked at normal operation, at limits and
errors, and at budgets. A second review of the plan followed, a third one of the rings, the chain, the
chip and CI, a fourth one of the shift chain and its place in the chip, and a fifth one of the test chip.
Each row below gives the failing case, the fix that the plan now carries, and what covers it. Where the
part is not built yet, the row names the pending row that holds it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Reading a divide-by-64 ring output needs about 96 ring periods, 2.5 to 15 core-hours for ten rings
       at three corners.
     - blocker
     - The signed bench runs about 10 periods with the first divider flip-flop as load. The divider is
       proved once with an ideal source, and the full run and the sweep are make targets.
     - Each ring bench (``tb/ring_bench.py``) runs 10 ring periods after two of start-up, with the first
       divider flip-flop as the real load, and prints its toggle frequency over the ring's
       (``RING_divider`` rows of ``signoff/rings.toml``). The full divider is proved once by
       ``make rings-long``, outside CI (``doc/study.rst``). The README's CI table gives the benches' cost.
   * - R2
     - The weak-buffer fault cannot fail hold on a sound chain, because dfrbp_1 leaves about 150 ps of
       hold margin at the fast corner and a weaker leaf buffer adds 25 to 60 ps.
     - blocker
     - The patch names one buffer and one weaker cell and states the added delay from an STA run. If no
       legal swap beats the margin, the case stays a listed miss. Nothing is tuned to make it fail.
     - The clean margin is measured: the chain's flow repairs hold with a 50 ps margin stated in
       ``flow/shift_chain/config.mk``, and ``signoff run signoff/shift_chain.toml`` (the run named in
       ``doc/shift_chain.rst``) gives 61.7 ps of hold slack at fast_1p32V_m40C on a shift path, 118.4 ps
       at typical and 177.8 ps at slow. ``make clock-budget`` then put each level-2 buffer through an ECO
       swap: ``buf_x2`` adds 57 to 62 ps and passes at seven of the eight, a kit ``sg13g2_buf_1`` adds 171
       to 182 ps and fails at all of them (V3). The fault ``weak_clock_buffer`` is the largest of those
       misses, and signoff's fast hold item catches it on every run.
   * - R3
     - Views written straight into ``views/`` made committed and built one file, so a stale commit could
       never be caught.
     - blocker
     - Views are built into ``build/views/`` and read from there everywhere. ``make views`` refreshes
       ``views/``.
     - signoff ``rebuilt`` on every CI run, with ``[[rebuilt]]`` pairing ``views/cdl``, ``views/lef`` and
       ``views/verilog`` with their ``build/views/`` copies.
   * - R4
     - Stock ORFS breaks the sampler: port buffering inserts the kit's 3.78 um buffer, remove_buffers
       deletes our chains, and there is no clock for a tree.
     - blocker
     - Kit cells don't-use, ``DONT_BUFFER_PORTS = 1``, our tie and buffer cells named, dont_touch on every
       instance, no clock tree, and a test of the masters in ``6_final.odb``.
     - ``flow/sampler/``: the platform's site, ties and smallest buffer are replaced on the flow's command
       line, every instance and signal net is dont_touch before the floorplan, and the block has only a
       virtual clock. ``tests/built/test_sampler.py`` compares the masters and instances of
       ``6_final.odb`` with the row-cell list and the structural netlist, and signoff ``routed`` passes
       its DRC and LVS. The drives block (``flow/drives/``) is built the same way, with ``buf_x2`` as the
       smallest buffer, and ``tests/built/test_drives_block.py`` holds its masters to the second drives and
       fill, with a case in which a missing cell fails.
   * - R5
     - Pins at x = 0.24 + 0.48 k put every kit pin off-track in a mixed block.
     - major
     - Our pins sit on Metal2 at x = 0.48 k inside the cell, never on an edge, on tracks at offset 0.
     - ``tests/test_views.py::test_signal_pins_on_metal2_tracks_off_the_edges`` on every cell's LEF,
       signoff ``lef``, and ``flow/make_tracks.tcl`` (Metal2 at 0.48 um from offset 0, Metal1 at 0.42 um)
       in the sampler and the drives block, whose detailed routes ended with no violation. The long
       stages of inv_x8 and inv_x16 join their feeds and drains on Metal2 bars, which are LEF obstructions,
       and keep the pins as stubs on the tracks. No mixed block is routed yet.
   * - R6
     - With nSD drawn on the ntap ring the kit's LVS extracts no ntap1 and the NWell floats from VDD.
     - major
     - nSD is never drawn. n+ is Activ outside pSD.
     - ``tests/test_views.py::test_no_nsd_is_drawn`` on every cell, ``make tap-lvs`` in ``make test``
       (the kit's KLayout LVS must extract and match one ptap1 and one ntap1 in every cell), and
       ``tests/test_tap_lvs.py::test_tap_lvs_case[ntap_under_nsd]``, in which nSD drawn over the ntap
       ring of inv_x1 leaves no ntap1.
   * - R7
     - The kit's slew index leaves linear interpolation 7.4 to 7.8 % low between 18.6 ps and 96.6 ps.
     - major
     - Our slew index adds a point near 40 ps.
     - signoff's ``arcs`` on ``signoff/kit_twins.toml``, which simulates each twin's tables between
       grid points too, and ``reference`` against the kit's Liberty (``doc/characterisation.rst``).
   * - R8
     - A kit-style load grid puts ring stages in its coarsest interval, 7 to 17 % low.
     - major
     - Each drive's load grid holds its fanout-of-one load, about N x 4.5 fF.
     - The load index of ``mesoring/characterise/grid.py``, 0.5 fF and then N x (1, 4.5, 9, 18, 36, 72,
       144, 300) fF, judged by ``arcs`` on the own cells and the twins. ``mesoring predict`` reads it for
       every ring stage (``make predict``), and ``tests/test_predict.py`` holds it to the worked prediction
       of ``ring_x1`` in ``doc/study.rst``.
   * - R9
     - 22 pads do not fit a 1 mm die, which holds 16 with the stock pad ring.
     - major
     - Two kit multiplexer trees bring out one ring and its twin, so 14 pads are used.
     - Not built (``testchip:padframe:io``).
   * - R10
     - The kit ships no NAND2 or flip-flop Liberty above 125 C, so the 150 C prediction had no input.
     - minor
     - The twins include sg13g2_nand2_1, the dfrbp_1 CLK capacitance is measured at every corner, and the
       prediction fails at a corner without a table.
     - The twins (``signoff/kit_twins.toml``) include sg13g2_nand2_1, and ``make models`` and ``make hot``
       write the dfrbp_1 CLK capacitance at each corner. ``mesoring predict`` reads the corner's own files and
       fails where one lacks the NAND2 (``tests/test_predict.py``), and ``make hot`` predicts the rings at
       slow_1p08V_150C from them. No configuration judges the 150 C Liberty yet (``mesoring_hot:*``).

The first review also found it sound that the kit's LVS compares tap area exactly, so that a gap in a
ring is a mismatch as long as the CDL takes its tap area from the template. That case is now planted.
``tests/faults/ring_gap.patch`` cuts a 0.3 um gap, wider than Act.b, through the ptap middle bar of
inv_x1. With it applied in a copy, ``signoff run signoff/mesoring.toml --only lvs,pex,drc`` passed all
seven cells, because signoff's lvs reads ptap1 as a wire and the kit's DRC finds nothing to fault in a
legal gap. The ring check reports ring.nmos and ``make tap-lvs`` reports ptap1 A=1.86p against the CDL's
1.905p, unmatched. Both are ``[[fault]]`` entries of ``signoff/mesoring.toml`` (``ring_gap_ring_check``
and ``ring_gap_tap_lvs``). The drawn gap cases fail as they must, in ``tests/test_ring_check.py`` a gap of
0.2 um and one of a single 5 nm grid step in each ring, and in ``tests/test_tap_lvs.py`` a gap of 0.2 um in
each ring and one grid step in the ptap ring.

Second review
-------------

These cases were found by reading the plan, with no simulation. None of the parts they concern is built
yet, so each rule is written into the reason of the pending row that holds the part open, and is to be
shown by the shortest simulation when the part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - failing case
     - rule for the part
     - pending row
   * - S1
     - The own ring sits on MesoHybrid rows 8.82 um apart and its twin on CoreSite rows 3.78 um apart,
       both placed freely. About 2 fF more wire a stage slows the own ring by about 20 %, which the study
       would report as the cost of the rings.
     - Both rings are placed by script in the same stage order, and the per-stage difference in extracted
       wire capacitance is bounded and reported.
     - ``mesoring ring`` writes one placement script for ring and twin from one instance list, with the
       same rows, stage order, fold and turn of each cell (``tests/test_ring.py``). ``make ring-wires``
       reports every stage net's wire for both and fails unless, for every drive, the own ring's wire less
       the twin's, summed over the loop, lies within 5 % of the twin loop's switched capacitance at typ
       (``tests/test_wires.py``). It ranges from -4.5 % (x1) to +1.5 % (x16), in ``doc/study.rst``, where
       ``mesoring study`` also tabulates the ratio at every corner and temperature.
   * - S2
     - The chip may place the ring netlists flat, so the fabricated rings are not the simulated ones.
     - The chip instantiates each signed-off ring layout as a fixed hard macro, with no cell or route
       inside it changed.
     - ``flow/chip/macros.tcl`` fixes every ring, and ``tests/built/test_chip.py`` holds each ring's cell in
       the chip's GDS equal in every shape to the layout that ``signoff/rings.toml`` judged, and fails a copy
       with one shape moved or a ring left unfixed. The chip's LVS takes each ring as a black box that
       passed drc and lvs in the rings' own sign-off on the same GDS file, so it does not compare the rings
       at transistor level in CI (H4).
   * - S3
     - One sg13g2_nand2_1 drives an x16 input in ring_x16, about 22 % of the period, so the measured cost
       of the rings appears to fall with drive.
     - First fixed by an enable of parallel kit NAND2 cells totalling drive N. Replaced by T5, which keeps
       the one NAND2 and takes its delay out of the measurement.
     - T5.
   * - S4
     - The datasheet and the ring benches carry no switching energy, so a cell that uses 20 % more energy
       a transition shows no power cost.
     - Each datasheet row carries energy per output cycle at equal slew and load, and each ring bench
       prints supply energy per period beside its twin's.
     - The energy column of ``doc/datasheet.rst`` for all twelve cells, and the ``energy`` figure of every
       ring bench, taken from the ring's supply alone because the divider has a supply of its own
       (``VDD_DIV``). ``tests/test_ring_bench.py`` holds one bench's energy to a hand calculation.
   * - S5
     - The twins' median check can hide a factor of 2 in leakage, energy or capacitance, which the own
       cells and twins would share.
     - For one cell, input capacitance, leakage and each edge's internal energy are held to an
       independent simulation, each under its own limit well inside a factor of 2.
     - ``tests/test_characterise_sim.py`` on inv_x1 at typ_1p20V_27C, 40 ps and 4.5 fF: each edge's input
       capacitance and internal energy against a deck of the test's own integrated in numpy, each input
       state's leakage against a DC sweep, all within 5 % and with the two edges and the two states
       more than 5 % apart, so a swap fails. The dfrbp_1 CLK capacitance is held to the kit's Liberty
       within 25 %.
   * - S6
     - A stale fast_1p32V_m40C Liberty in ``views/lib`` passes CI, because only the built copy is read.
     - The fast Liberty is paired under ``[[rebuilt]]``. Only the 150 C file stays out, and ``make hot``
       writes it.
     - The three ``[[rebuilt]]`` entries of the Liberty in ``signoff/mesoring.toml``, and those of the
       second drives' Liberty in ``signoff/drives.toml``.

Found by probe after the first cells
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - failing case
     - fix
     - covered by
   * - R11
     - Every kit cell contacts its rails at x = 0.24 + 0.48 k and our frame did so at x = 0.48 k, with
       the side-bar contacts starting on the rail line. Where a CoreSite row and a flipped MesoSite row
       share a rail the two sets stand 0.08 um apart, against 0.18 um for Cnt.b. ``make hybrid-drc`` on
       the earlier frame (commit 589ab33) found 154 Cnt.b markers on each shared rail, VDD and VSS, for
       inv_x1 and inv_x4 in both flips. signoff's ``abutment`` joins kit cells only of the cell's own
       height, so it passed.
     - Rail contacts at x = 0.24 + 0.48 k (``rail_contact_phase``) and side-bar contacts from one contact
       pitch above the rail (``strap_contact_start``). The same ``make hybrid-drc`` run on the new frame
       finds no marker.
     - ``make hybrid-drc`` in ``make test``, with ``tests/test_hybrid_drc.py`` (the earlier phase must
       fail with Cnt.b on both rails, every cell must pass), and
       ``tests/test_views.py::test_rail_contacts_in_the_kit_phase``. It stands in under the ``tool:``
       row ``library:abutment:hybrid`` until the first MesoHybrid block (rings, shift chain) is judged
       by signoff.

Third review
------------

One reviewer read the plan's next parts against the specification, the built library and its extracted
netlists, with a probe of 40 simulated rings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - covered by
   * - T1
     - The flat ring extraction puts each cell's own parasitics on the stage nets again, which the
       Liberty already holds, so a prediction from them comes out 11 to 17 % slow and 0.6 fF a stage
       reads as unmatched routing.
     - A stage is loaded by the next pins plus the inter-cell wire only, the flat net's capacitance less
       what the cells' own netlists put on their pins. The wire report uses the same figure.
     - ``mesoring/rings/wires.py`` (``make ring-wires``), with ``tests/test_wires.py``: a netlist joined from
       the cells' own netlists gives 0 on every net, and two inv_x1 abutted with a 0.96 um Metal2 jumper,
       extracted at test time, give 0 within 0.1 fF. ``mesoring predict`` loads every stage with the same
       figure.
   * - T2
     - At the fast corner ring slews fall to 10 to 14 ps, below the slew index's 18.6 ps, so no ring can
       be predicted there.
     - An 8 ps point in the slew index of own cells and twins at every corner.
     - The slew index starts at 3 ps with 8 ps next (P1), at every corner, for own cells and twins, and
       signoff's ``arcs`` re-simulates it. The Liberty reader still refuses a point off the index, and
       ``tests/test_predict.py`` holds a ring whose slews settle just below the lowest point to a failure.
   * - T3
     - The weak-buffer fault is either repaired by the flow or judged on broken nets.
     - An ECO on the final database, after the last repair, with no timing repair.
     - ``flow/eco_swap.tcl`` swaps the cell in ``6_final.odb``, legalises it, places the fill again and
       routes again only the nets of the cells that moved. On the chosen swap in ``make clock-budget``,
       legalisation moved one output buffer as well, and 6 of the 337 nets differ from the flow's DEF, with
       no router violation left. The patch of the fault ``weak_clock_buffer`` runs it after the flow, and
       signoff's hold report gives the added delay.
   * - T4
     - ``make test`` ran its parts one after another and used 2.3 of 8 cores.
     - Each ORFS block and each signoff configuration is its own make target under ``make -j``, ordered
       by data and longest first, with each target's wall and CPU time recorded.
     - The ``test`` target of the Makefile, and the CI table of the README, which gives each target's
       time from a fresh-clone run.
   * - T5
     - Parallel NAND2 enables are not the one kit NAND2 that the specification names.
     - Every ring and twin keeps one sg13g2_nand2_1, and each bench prints the NAND stage's rising and
       falling delays from its crossings, so that the study can give the ratio for the inverters alone.
     - ``tests/test_ring.py::test_every_ring_has_n_odd_stages`` (one NAND2 in every ring), and the
       ``nand_rise``, ``nand_fall`` and ``inverter_period`` figures of every ring bench. The ratio for
       the inverters alone is printed by ``mesoring predict`` and tabulated by ``mesoring study``.

Fourth review
-------------

One reviewer read the plan's shift chain, its locked specification and signoff's block checks against the
built library's Liberty, the kit's Liberty and the flow's clock tree script.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - covered by
   * - U1
     - The chip's 14 pads have none for the chain's update input. Tied low, every ring enable stays off
       and both output selects sit on input 0. Tied high, every shift toggles the enables and selects,
       which the update stage exists to prevent.
     - An update pad, 15 of the 16 places.
     - ``rtl/chip.v`` has the update pad on the west side, and ``tb/chip_tb.sv`` checks that a running ring
       keeps its rate while a new word shifts in and changes only on the update edge.
   * - U2
     - The kit's Liberty for sg13g2_buf_16 and sg13g2_buf_4 is 8 to 13 % slower than our
       characterisation of the same cells from their layout, so a tree of our buffers timed against it
       would read 3 to 8 % faster than the kit's.
     - The study times both routed trees in OpenSTA with our Liberty and the twin characterisation, at
       our corners. The kit's Liberty stays where signoff judges the twin.
     - ``mesoring clock-tree`` (``make clock-tree`` in ``make test``) times the chain's routed tree with our
       Liberty and the twin chain's with our characterisation of ``sg13g2_buf_16`` and ``sg13g2_buf_4``, the
       kit's Liberty for the flip-flops in both, at our three corners. It fails unless each tree buffer is
       linked to and timed from its own file, and ``doc/study.rst`` gives the table.
   * - U3
     - Our Liberty had no ``default_max_fanout``, so the tree builder bounded our clock buffers only at
       the leaves, and neither the flow's repair nor signoff's electrical check saw a limit on our pins.
     - Our Liberty carries the kit's library defaults, ``default_max_fanout`` among them. The chain's SDC
       sets the limit too, and ``CTS_BUF_DISTANCE`` is set for the root.
     - The characteriser copies ``default_cell_leakage_power``, ``default_fanout_load``,
       ``default_inout_pin_cap``, ``default_input_pin_cap``, ``default_leakage_power_density``,
       ``default_max_capacitance``, ``default_max_fanout`` and ``default_output_pin_cap`` from the kit's
       Liberty of the same corner when it writes ours (the 150 C file from the kit's 125 C one, which
       has the same process and supply), and stops where one is missing or not a number
       (``tests/test_characterise.py``). Every committed Liberty holds the kit's ``default_max_fanout``.
       The wire-load defaults are left out, because they act only through ``wire_load`` groups, which our
       Liberty has none of, and the flows here estimate wires from placement.
       ``flow/shift_chain/shift_chain.sdc`` sets ``set_max_fanout 8`` and ``flow/shift_chain/config.mk``
       sets ``CTS_BUF_DISTANCE = 100``. In the routed chain the root drives 8 buffers and no clock buffer
       drives more (``tests/built/test_shift_chain.py``, which fails a copy of the database with a ninth
       sink), and signoff's electrical check passes at every corner.

Fifth review
------------

One reviewer read the plan's test chip against the kit's I/O library, the flow platform's pad script and
fill rules, signoff's block, levels and decks checks, and the built rings and chain. To check the density
budget it built a stand-in frame with klayout.db and ran the kit's filler and density deck on it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - Metal fill cannot meet the kit's density rules. The deck asks for at least 35 % Activ (AFil.g) and
       15 % GatPoly (GFil.g) of the die. The 16 pads hold 24.2 % and 1.06 %, metal fill on the stand-in
       frame left 27.45 % and 4.02 %, and the kit's whole filler reached 45.96 % and 15.22 % with more poly
       in the stand-in blocks than the real chain and rings carry, which would leave about 14.7 %.
     - blocker
     - The kit's whole filler on every free area of the top cell, the band outside the pad ring included,
       kit fill cells with poly in the core rows, and denser GatPoly fill drawn with klayout.db under the
       kit's fill rules where the share still falls short. ``make chip`` prints the global densities.
     - ``make chip`` prints the kit's global densities of the unfilled die: 27.82 % Activ, 3.17 % GatPoly,
       25.23 % Metal1 and 14.24 % Metal2 in the build of ef33293. The fill is not built, and the second chip
       issue holds it (``chip:drc:rule/*``, ``testchip:top:gds``).
   * - V2
     - The platform's pad Liberty has no ``sg13g2_IOPadAnalog``, so synthesis of a chip with the
       ``VDD_RING`` pad stops on an unknown module.
     - blocker
     - A Liberty per corner with only that cell, cut from the kit's own files by a script and given to the
       flow and to each corner's ``extra_lib``, and a test that every master of ``rtl/chip.v`` has a cell at
       all three corners.
     - ``flow/chip/pad_liberty.py`` (``make pad-liberty``) cuts the cell from the kit's three files, which
       the flow and each corner's ``extra_lib`` of ``signoff/chip.toml`` read. ``tests/test_pad_liberty.py``
       reads the cuts in OpenROAD and Yosys and fails a missing cell or an unclosed one, and
       ``tests/test_chip_masters.py`` fails a master of ``rtl/chip.v`` with no cell at a corner.
   * - V3
     - A weak-buffer fault that hold does not catch would keep the chip open for good, because the chip's
       ``levels`` check needs the chain's own SIGNOFF PASS. Swapping a level-2 ``clkbuf_x4`` for our
       ``buf_x2`` adds about as much clock delay as the worst hold slack at the fast corner.
     - blocker
     - The weaker cell may also be a kit ``sg13g2_buf_1`` or ``sg13g2_buf_2`` on the nearest CoreSite row.
       The swap is picked from a budget table made by STA on the swapped and rerouted final database.
     - ``make clock-budget`` swapped each of the 8 level-2 buffers for ``buf_x2``, ``sg13g2_buf_1`` and
       ``sg13g2_buf_2``. ``buf_x2`` added 57.4 to 62.2 ps and failed hold at one buffer only (-1.0 ps),
       while ``sg13g2_buf_1`` added 171.3 to 181.7 ps and failed at all eight (``doc/shift_chain.rst``). The
       fault ``weak_clock_buffer`` of ``signoff/shift_chain.tree.toml`` makes ``clkbuf_3_7_0_clk`` a
       ``sg13g2_buf_1`` by an ECO after the flow's last repair, and signoff's fast hold item fails at
       -116.2 ps on every run of the configuration.
   * - V4
     - ``sout`` cannot close at 10 ns through a pad into a board. The 2 ns output budget leaves 7.8 ns, and
       ``sg13g2_IOPadOut4mA`` takes 8.61 ns into 10 pF at the slow corner after about 1.1 ns of clock pad,
       tree and clock-to-Q. The pad tables start at 1 pF, so the block's 10 fF load would be read off the
       table's end.
     - blocker
     - The chip's locked specification has a 40 ns configuration clock and a 10 pF board load. Output pads
       are the smallest that meet it, with their outside pins under ``[[timing.macro_pin]]``, and each
       ring's divided clock is declared at 80 ns.
     - The limits are locked in ``signoff/chip.limits.toml``. All three outputs use
       ``sg13g2_IOPadOut4mA``, whose pad pins are under ``[[timing.macro_pin]]``, and the chip's sign-off
       passes slack and electrical at every corner, with 4.60 ns of setup slack at the slow corner, in
       the run on the build of ef33293 that runs/signoff.csv records.

Found while building the shift chain
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - covered by
   * - C1
     - The tree builder balances the tree with dummy loads, the smallest inverter that is not don't-use.
       With our data cells don't-use, it hung six ``sg13g2_inv_1`` on the chain's clock nets, so the tree
       was no longer our cells alone. Without a tree buffer it also used ``clkbuf_x16`` at every level.
     - ``CTS_ARGS`` adds ``-dont_use_dummy_load``, ``clkbuf_x16`` as the root and ``clkbuf_x4`` as the
       tree buffer.
     - ``tests/built/test_shift_chain.py`` traces the clock from the port and fails any other cell on
       it, including a kit buffer spliced into a copy of the database.
   * - C2
     - Our LEF gave no gate area on input pins, so signoff's antenna check on the chain noted the clock
       buffers' inputs as not checked.
     - Every input pin states ``ANTENNAGATEAREA`` on Metal1 from the CDL's widths and lengths.
     - ``tests/test_views.py`` works three areas from the CDL and holds every input to one; the chain's
       antenna check then ran with no such note.

Found while building the prediction
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - covered by
   * - P1
     - The last inverter of every ring drives the enable's B pin alone, 3.8 to 4.9 fF with its wire. For
       x8 and x16 that lies below the first load of the drive's index (8 and 16 fF), and at the fast corner
       its output slew reaches 4.4 ps (``sg13g2_inv_16``), below the 8 ps point of T2. The Liberty reader
       refuses both, so no x8 or x16 ring could be predicted at any corner, nor any ring from x2 up at the
       fast corner. A first probe that read the tables past their ends put every ring within 3.4 % of its
       bench.
     - The load index of every drive starts at 0.5 fF, and the slew index at 3 ps, both below what the
       rings reach. The tables grow from 8 by 8 to 10 by 9 points.
     - ``mesoring predict`` reads every stage of every ring inside the index at the CI corners
       (``make predict`` in ``make test``), and signoff's ``arcs`` re-simulates the new points.

Found while building the test chip
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - covered by
   * - H1
     - The flow's GDS merge adds the shapes of every file to the cell of the same name, so each kit cell that
       the rings and the chain carry came out up to twelve times over (``sg13g2_dfrbp_1`` with 2079 shapes
       against 189). signoff's drc took 404 to 497 s and its lvs 204 to 283 s on that file.
     - ``flow/chip/stream.py`` streams the chip again from its final DEF, and a cell that is read again
       replaces the one before. The drc then took 218 s and the lvs 164 s.
     - ``tests/built/test_chip.py`` compares each ring and the chain in the streamed file with its
       signed-off layout, merged layer by layer, and signoff's drc and lvs read that file.
   * - H2
     - With the core rails run out to the core ring, their via stacks at the ring's sides met the Metal2
       strap that brings ``VDD_RING`` in from the analog pad, and signoff's routing check found it shorted
       to ``VDD`` and ``VSS``. The analog pad's bond pad was also left off the net.
     - The rails stop at the core's edge, the rows are cut with the macros' halo so that no rail is left
       without a strap, and the bond pad over the analog pad joins ``VDD_RING``.
     - signoff's routing, grid and lvs pass on ``VDD``, ``VSS`` and ``VDD_RING``, and
       ``tests/built/test_chip.py`` fails a copy in which one ring's ``VDD`` is on the core supply.
   * - H3
     - The rings' Liberty carries no power, so signoff's IR analysis sees no current on ``VDD_RING`` and
       reports 0 mV there. A run of ``--only power,ir`` with ring_x16's typical 1.676 mW (2411 fJ a period
       at 695 MHz) as ``power.macro_mw`` gave 9.21 mV (0.77 %) on ``VDD_RING`` and 45.2 mV (3.77 %) on
       ``VDD`` at ring_x16, where signoff shares the macro's power with ``VDD_DIV`` and its one Metal1
       rail into the core.
     - Not mended. The same power as an unconditional ``leakage_power`` with ``related_pg_pin : VDD`` in
       ring_x16's typical Liberty gave the same two drops, so signoff shares a macro's power among its
       supply pins whatever pin the Liberty names, and the same power under ``when : "EN"`` added nothing in
       the workload. The rings' Liberty therefore stays without power, and signoff does not judge the drop
       on ``VDD_RING``.
     - ``make ring-supply`` (``mesoring ring-supply``, in ``make test``) measures it with OpenROAD's PDNSim on
       the net alone, each ring running by itself at its bench power, with the technology LEF's resistance.
       The worst is ring_kit_16 at the fast corner, 18.9 mV (1.44 %), on the build of ef33293, and ring_x16 at
       typ agrees with a hand figure of the straps and vias within 16.3 % (``tests/test_ring_supply.py``,
       ``tests/built/test_ring_supply_build.py``).
   * - H4
     - The chip's configuration gives every ring its CDL as netlist, so that the chip's LVS compares the rings
       at transistor level. signoff prefers an earlier run that passed drc and lvs on the same GDS file, and
       in CI, where the rings' sign-off runs first, it takes every ring as a black box. In a working tree
       whose rings' GDS was newer than their sign-off run it compared them, and our five rings passed by
       Magic and failed by the kit's KLayout deck, on the devices of the kit cells in each ring. The kit's
       own KLayout LVS of ring_x1 alone against its CDL fails too, on inv_x1's ptap1 and ntap1, which the
       deck does not find inside a cell whose guard ring abuts its neighbours', and on the same kit cells.
       The five kit twins pass both compares.
     - Not mended. signoff's help on its decks names no setting that makes it compare a macro with its
       netlist when an earlier run passed on the same GDS.
     - The rings' own sign-off compares each ring with its CDL by netgen and passes, and
       ``tests/built/test_chip.py`` holds each ring cell in the chip equal in every shape to that layout.
   * - H5
     - The rings' Liberty gives ``EN`` to ``OUT`` ``sg13g2_buf_2``'s tables alone, without the ring's start
       and the divider's seven stages.
     - Stated in the README and the test chip's Blocks; each ``OUT`` is a clock.
     - Nothing compares it with the ring.
