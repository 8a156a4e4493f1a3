Characterisation
================

Our Liberty comes from our own ngspice runs on the netlists that ``signoff extract`` writes, so the
tables describe exactly the netlist that signoff's ``arcs`` check simulates again. ``make PDK=ihp-sg13g2
models`` extracts the cells and the kit twins, runs ``mesoring characterise``, writes one Liberty file a
corner with ``mesoring liberty`` and the Verilog with ``mesoring views``. The code is in
``mesoring/characterise/``.

Method
------

Every run uses the kit's models from ``$PDK_ROOT`` with the header that signoff writes for its own runs
(MOS and diode corner by process, resistors, capacitors and HBTs typical, seed 1) and a ``.spiceinit``
that sets one thread and loads the kit's OSDI models. The input is a straight ramp whose 20 to 80 % time
is the table's slew. Delays are taken at 50 % of the swing and output slews from 20 to 80 %, as in the
kit's Liberty.

* One ngspice run covers one arc, one side state and one input slew. It steps through the nine loads and
  simulates a rising and a falling input edge at each, with ``alter`` on the load and on the source.
* Each transient lasts the ramp twice over plus six time constants of a pull-up of 12 kOhm divided by the
  drive, which is slower than any corner's. The output must end within 2 % of its rail, or the run
  stops with an error.
* Input capacitance is the charge delivered by the input source over the transient, divided by VDD, for
  the rising and the falling input separately.
* Internal energy of an edge is the energy drawn from VDD over the transient, less the leakage and less
  C VDD^2 when the output rises. The leakage is the mean of the supply current averaged before the edge
  and over the last tenth of the window, times the window. A single sample would not do, because the
  supply current rings by some nA from step to step under trapezoidal integration. The energy that the input source pushes into VDD through the gate capacitance makes the falling
  output's figure of an inverter slightly negative. Their sum over a cycle is what signoff compares.
* Leakage is the power drawn from every source, VDD and the inputs, at an operating point in each input
  state.
* A multi-input cell is simulated in every side state that lets the input switch the output, and each
  table entry keeps the slowest state. For sg13g2_nand2_1 that is the other input held high.

Runs go to a pool of ``nproc`` threads, each owning a run folder under ``build/characterise/work``. The
first failed run, an ngspice error, a failed measure, a missing netlist or an output line that does not
parse stops the whole characterisation, and no cache is written for it. The raw results of every cell
and corner are cached in ``build/characterise/cache/CORNER/CELL.json`` with the digest of the netlist and
of the decks, so that ``make liberty`` can write the Liberty again without simulating, and a changed
netlist or deck is simulated again.

Grid
----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - index
     - points
   * - input slew, ns
     - 0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
   * - load, pF, drive N
     - 0.0005, then N x (0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3)

The slew index is the kit's with a point at 40 ps, where the kit's own index left interpolation 7 % low
(design review R7), and points at 8 ps and 3 ps below the kit's first. Ring stages reach 10 ps slews at the
fast corner (T2), and the last inverter of the x16 twin, which drives the enable's B pin alone, reaches
4.4 ps there (P1). The load index scales with the drive and holds the fanout-of-one load, N x 4.5 fF, as
its third point (R8). The second load scales as well. With a fixed 1 fF then 18 fF, the kit twin
sg13g2_inv_4 at the fast corner missed signoff's between-points test by 5.3 % at 9.5 fF. The first load is
0.5 fF at every drive, below the 3.8 fF that the x16 ring's last inverter drives (P1).

Limits that the Liberty states:

* ``max_transition`` of each input is the top of the slew index, 2.5074 ns.
* ``max_capacitance`` of each output is the greatest load at which no output transition, at any input
  slew, leaves the slew index, so that a driven cell is never looked up beyond its own table. It is the
  top of the index, 0.3 N pF, for every own cell at every corner. For sg13g2_nand2_1 at
  slow_1p08V_125C the rising output reaches 2.72 ns at 0.3 pF, so its limit is 0.144 pF.
* Capacitance is quoted at the 40 ps slew and the fanout-of-one load, with the range over the whole grid.
* The Verilog ``specify`` delays are the typical Liberty's cell_rise and cell_fall at the same point.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - written by
   * - typ_1p20V_27C
     - tt
     - 1.20 V
     - 27 C
     - ``make models``, compared with ``views/lib`` in CI
   * - slow_1p08V_125C
     - ss
     - 1.08 V
     - 125 C
     - ``make models``, compared with ``views/lib`` in CI
   * - fast_1p32V_m40C
     - ff
     - 1.32 V
     - -40 C
     - ``make models``, compared with ``views/lib`` in CI
   * - slow_1p08V_150C
     - ss
     - 1.08 V
     - 150 C
     - ``make hot``, not committed and not compared

Kit twins
---------

``signoff/kit_twins.toml`` (kind models) holds sg13g2_inv_1, _2, _4, _8 and _16, sg13g2_buf_2, _4, _8
and _16, sg13g2_tiehi, sg13g2_tielo and sg13g2_nand2_1, extracted by signoff from the kit's layouts with
``parasitics = "c"`` and characterised by the same code on the same grid. Its ``reference`` check holds
our tables to the kit's shipped Liberty of the same process and supply (the kit's typical tables are at
25 C, ours at 27 C). The median error of delays and slews, from ``signoff run signoff/kit_twins.toml``
on the Liberty of ``make PDK=ihp-sg13g2 models`` at commit 7ab4a93, run in the working tree, and the
same to the last digit in ``.ci/run`` on a fresh clone of commit 157fc72:

.. list-table::
   :header-rows: 1

   * - corner
     - median error against the kit's Liberty
   * - typ_1p20V_27C
     - 5.3 %
   * - slow_1p08V_125C
     - 4.6 %
   * - fast_1p32V_m40C
     - 5.6 %

The same run passed ``arcs`` on every twin, including its points between the grid points, and the
closest of those came to 74 % of the allowance (sg13g2_inv_4 and sg13g2_inv_1, rising delay at
fast_1p32V_m40C).

The twins also give the CLK capacitance of sg13g2_dfrbp_1, the first divider stage of the rings, by charge
over swing at the 40 ps slew with D low (``make models`` and ``make hot`` write
``build/views/lib/sg13g2_dfrbp_1_clock_CORNER.csv``). From the same run, rising and falling clock:

.. list-table::
   :header-rows: 1

   * - corner
     - CLK capacitance, fF
   * - typ_1p20V_27C
     - 3.30 / 3.31
   * - slow_1p08V_125C
     - 3.19 / 3.20
   * - fast_1p32V_m40C
     - 3.44 / 3.43
   * - slow_1p08V_150C
     - 3.19 / 3.20

The kit's typical Liberty gives 2.80 fF (rise 2.97 fF) for the same pin, without the extracted wiring.

Delay at the fanout-of-one load
-------------------------------

``study/fo1_delays.py`` reads our Liberty, the twins' Liberty and the kit's shipped Liberty, and prints
the delay of each buffering cell at 40 ps input slew and its fanout-of-one load. The kit's tables hold
neither point, so its figure is interpolated bilinearly, as static timing would read it. Rise / fall in
ps at typ_1p20V_27C, from the build of commit 5d35ca9 (``make PDK=ihp-sg13g2 models``):

.. list-table::
   :header-rows: 1

   * - cell
     - load, fF
     - ours
     - twin, our run
     - twin, kit Liberty
     - ours to twin run
   * - inv_x1 (sg13g2_inv_1)
     - 4.5
     - 39.3 / 36.2
     - 38.3 / 35.4
     - 36.9 / 34.6
     - 1.02
   * - inv_x2 (sg13g2_inv_2)
     - 9
     - 37.5 / 34.7
     - 37.3 / 34.5
     - 35.1 / 32.8
     - 1.01
   * - inv_x4 (sg13g2_inv_4)
     - 18
     - 37.2 / 34.4
     - 37.5 / 34.7
     - 34.5 / 32.3
     - 0.99
   * - inv_x8 (sg13g2_inv_8)
     - 36
     - 37.3 / 34.5
     - 37.3 / 34.5
     - 34.4 / 32.3
     - 1.00
   * - inv_x16 (sg13g2_inv_16)
     - 72
     - 37.3 / 34.6
     - 37.0 / 34.3
     - 37.6 / 35.6
     - 1.01
   * - buf_x2 (sg13g2_buf_2)
     - 9
     - 68.6 / 73.5
     - 75.0 / 79.6
     - 78.6 / 81.8
     - 0.92
   * - buf_x8 (sg13g2_buf_8)
     - 36
     - 71.3 / 77.3
     - 71.8 / 77.9
     - 80.0 / 85.6
     - 0.99
   * - clkbuf_x4 (sg13g2_buf_4)
     - 18
     - 87.2 / 87.9
     - 86.1 / 76.8
     - 96.2 / 84.5
     - 1.08
   * - clkbuf_x16 (sg13g2_buf_16)
     - 72
     - 76.4 / 77.3
     - 70.3 / 76.1
     - 80.4 / 86.0
     - 1.05

Our clkbuf_x16 and clkbuf_x4 figures match their edge testbenches (``doc/cells.rst``). At this load our
inverters are within 2 % of their twins. buf_x2 is 8 % faster than the twin run of sg13g2_buf_2, whose
first stage is narrower (0.64 um and 1.00 um against our unit pair), and its input capacitance is 16 %
higher (``doc/datasheet.rst``). The clock buffers' edges lie within
1 ps of each other, where sg13g2_buf_16's differ by 6 ps and sg13g2_buf_4's by 9 ps, so clkbuf_x4's
falling edge is 14 % slower than the twin's.

Cost
----

``make PDK=ihp-sg13g2 models`` on 8 cores from an empty cache ran 420 ngspice runs (7 own cells, 12
twins and the flip-flop at three corners) in 169 s of wall time and about 22 minutes of CPU. ``make
PDK=ihp-sg13g2 hot`` ran the 140 runs of the 150 C corner in 53 s. A 2-core machine should take about
four times as long, about 11 minutes for ``make models``. That was not run.
