Test chip
=========

The test chip holds the ten ring oscillators, five drives of our inverters (``ring_x1`` to ``ring_x16``)
and their kit twins (``ring_kit_1`` to ``ring_kit_16``), on a 1 mm by 1 mm die in a frame of the kit's
``sg13g2_io`` pads. The shift chain takes a 64-bit word from the bench or the lab and holds it on
``cfg[63:0]``. Ten of its bits start the rings, and three more select one drive, whose own ring comes out
on ``own_out`` and whose twin comes out on ``twin_out``. Each ring's output is its oscillation divided by
128, so at the typical corner the pads toggle at 5.4 to 7.5 MHz. The rings' oscillators run on their own
supply, ``VDD_RING``, so that their energy can be measured apart from the rest of the die.

The RTL is ``rtl/chip.v`` and the testbench ``tb/chip_tb.sv``. The flow is ``flow/chip/config.mk``, run by
``make PDK=ihp-sg13g2 chip``, and the chip is signed off by ``signoff run signoff/chip.toml``.

Die and floorplan
-----------------

The die is 1000 x 1000 um. The platform's pad script places the I/O row 140 um in from the die's edge,
which is the 70 um bond pad and the 70 um left for the seal ring. Every pad cell is 180 um deep, so the
space inside the frame runs from 320 to 680 um on both axes. The core area is set in ``config.mk``
(``CORE_AREA = 337.44 336.42 662.40 661.50``) on the site grid, and it leaves room between the pads and the
core for the core's supply ring. The core is 324.96 x 325.08 um (105638 um2) and holds 86 CoreSite rows.

The chain sits at the left of the core, the select logic in the middle, and the ring column at the right,
with ``ring_x1`` at the bottom. The pictures below were drawn from the chip's GDS by

.. code-block:: text

   .venv/bin/python flow/chip/picture.py build/chip/chip.gds --out doc/chip_floorplan.png
   .venv/bin/python flow/chip/picture.py build/chip/chip.gds --box 318 318 682 682 --out doc/chip_core.png

on the build named under Sign-off. Metal1 to Metal5 are drawn filled and the two top metals as outlines,
and the black frame is the die.

.. figure:: chip_floorplan.png
   :alt: floorplan of the test chip

   The whole die, with the pad frame, the bond pads outside it and the core.

.. figure:: chip_core.png
   :alt: core of the test chip

   The core. The chain is at the left and the ring column at the right, with the ``VDD_RING`` spine (Metal4)
   beside the column and the strap (Metal2) to the analog pad at the right edge.

Pads
----

There are four pads a side, 80 um wide at a pitch of 88 um, the first 328 um from the corner. North and
south are listed from left to right, east and west from bottom to top, in the order of ``IO_*_PINS`` in
``config.mk``, and the database holds them in that order. Every pad instance name begins with
``sg13g2_IOPad``, because the platform's pad script finds the pads by that prefix.

.. list-table::
   :header-rows: 1

   * - side
     - position
     - instance
     - kit cell
     - signal
   * - north
     - 1
     - ``sg13g2_IOPad_vdd_0``
     - ``sg13g2_IOPadVdd``
     - ``VDD``
   * - north
     - 2
     - ``sg13g2_IOPad_vss_0``
     - ``sg13g2_IOPadVss``
     - ``VSS``
   * - north
     - 3
     - ``sg13g2_IOPad_iovdd_0``
     - ``sg13g2_IOPadIOVdd``
     - ``IOVDD``
   * - north
     - 4
     - ``sg13g2_IOPad_iovss_0``
     - ``sg13g2_IOPadIOVss``
     - ``IOVSS``
   * - east
     - 1
     - ``sg13g2_IOPad_twin_out``
     - ``sg13g2_IOPadOut4mA``
     - ``twin_out``
   * - east
     - 2
     - ``sg13g2_IOPad_vdd_ring``
     - ``sg13g2_IOPadAnalog``
     - ``VDD_RING``
   * - east
     - 3
     - ``sg13g2_IOPad_own_out``
     - ``sg13g2_IOPadOut4mA``
     - ``own_out``
   * - east
     - 4
     - ``sg13g2_IOPad_iovdd_1``
     - ``sg13g2_IOPadIOVdd``
     - ``IOVDD``
   * - south
     - 1
     - ``sg13g2_IOPad_sout``
     - ``sg13g2_IOPadOut4mA``
     - ``sout``
   * - south
     - 2
     - ``sg13g2_IOPad_vdd_1``
     - ``sg13g2_IOPadVdd``
     - ``VDD``
   * - south
     - 3
     - ``sg13g2_IOPad_vss_1``
     - ``sg13g2_IOPadVss``
     - ``VSS``
   * - south
     - 4
     - ``sg13g2_IOPad_iovss_1``
     - ``sg13g2_IOPadIOVss``
     - ``IOVSS``
   * - west
     - 1
     - ``sg13g2_IOPad_update``
     - ``sg13g2_IOPadIn``
     - ``update``
   * - west
     - 2
     - ``sg13g2_IOPad_rst_n``
     - ``sg13g2_IOPadIn``
     - ``rst_n``
   * - west
     - 3
     - ``sg13g2_IOPad_clk``
     - ``sg13g2_IOPadIn``
     - ``clk``
   * - west
     - 4
     - ``sg13g2_IOPad_sin``
     - ``sg13g2_IOPadIn``
     - ``sin``

Configuration
-------------

A word is shifted in on ``sin`` with ``cfg[63]`` first and applied by one clock edge with ``update`` high,
as described in the Shift chain note. Reset clears ``cfg``, which stops every ring and selects drive 1, so
both ring outputs are low until the first update.

.. list-table::
   :header-rows: 1

   * - bits
     - function
   * - ``cfg[0]``
     - enables ``ring_x1``
   * - ``cfg[1]``
     - enables ``ring_kit_1``
   * - ``cfg[2]``
     - enables ``ring_x2``
   * - ``cfg[3]``
     - enables ``ring_kit_2``
   * - ``cfg[4]``
     - enables ``ring_x4``
   * - ``cfg[5]``
     - enables ``ring_kit_4``
   * - ``cfg[6]``
     - enables ``ring_x8``
   * - ``cfg[7]``
     - enables ``ring_kit_8``
   * - ``cfg[8]``
     - enables ``ring_x16``
   * - ``cfg[9]``
     - enables ``ring_kit_16``
   * - ``cfg[12:10]``
     - drive select of both multiplexers. Codes 0 to 4 pass drive 1, 2, 4, 8 or 16 (``ring_xD`` to
       ``own_out`` and ``ring_kit_D`` to ``twin_out``), and 5 to 7 hold both outputs low.
   * - ``cfg[63:13]``
     - unused

A ring that is selected but not enabled holds its output low, and a ring that is enabled but not selected
runs without reaching a pad. The testbench also runs every ring at once and finds the selected pair at the
pads at their own rates.

Blocks
------

Nothing that was signed off below the chip is built again inside it.

- The shift chain is a hardened macro (182.40 x 194.04 um), placed as it was signed off on its own at
  10 ns. The flow reads its abstract LEF and a timing model at each kit corner, which ``make chain-views``
  writes from the chain's routed database and sign-off's extraction into ``views/chain/``.
- The ten rings are macros 101.76 um wide, 19.32 um high for our rings and 16.80 um for the twins. They
  stand in one column in the order of their enables, at least 2 um apart, and each is raised until its
  ``VDD_DIV`` rail lies on a core VDD rail (``flow/chip/macros.tcl``). ``make ring-views`` writes their
  Liberty at the three kit corners and a Verilog model for each, which oscillates at the ring's signed-off
  typical frequency and divides by 128. Both are committed in ``views/rings/``. The arc from ``EN`` to
  ``OUT`` carries the A to X tables of the kit's ``sg13g2_buf_2``, which drives ``OUT``, alone and is not
  the ring's own time from ``EN`` to ``OUT``, which is far longer because it takes the ring's start and the
  divider's seven stages. The chip's timing does not use the arc, because each ``OUT`` is a clock.
  ``EN``'s capacitance is simulated on the ring's extracted netlist, 66.66 fF for ``ring_x1`` at
  typ_1p20V_25C. The hand sum from the kit's Liberty and the extracted wire gives 57.77 fF, 15.4 % less,
  which misses the test's 15 % and stands as a listed miss. The kit's Liberty gives ``RESET_B`` of
  ``sg13g2_dfrbp_1`` 5.13 fF and ``A`` of ``sg13g2_nand2_1`` 2.89 fF, where the same measurement on their
  extracted netlists finds 6.15 fF and 3.31 fF.
- The select logic is eight kit cells: an ``sg13g2_or2_1`` and an ``sg13g2_nand2_1`` that decode the
  unused codes, and for each output an ``sg13g2_mux4_1``, an ``sg13g2_mux2_1`` and an ``sg13g2_and2_1``
  that gates the output low. The flow added one hold buffer (``sg13g2_dlygate4sd3_1``) on ``sin``.
- The pad frame is the platform's pad script with four corner cells and the kit's I/O fillers. The
  analog pad ``sg13g2_IOPadAnalog`` brings in ``VDD_RING``. The platform has no Liberty for it, so
  ``make pad-liberty`` cuts its view from the kit's I/O Liberty.

Supplies
--------

The core grid is a ring on TopMetal1 and TopMetal2 around the core, 5 um wide and joined to the ``VDD``
and ``VSS`` pads, with Metal1 rails on the rows and straps on TopMetal1 and TopMetal2 (2.20 um wide, every
37.80 um). The chain's Metal5 straps meet the TopMetal1 straps. The rails stop at the core's edge, because
their via stacks at the ring would meet the ``VDD_RING`` strap.

The rings' ``VDD`` pin is ``VDD_RING``, and their divider and output run on ``VDD_DIV``, which is
the core's ``VDD``. Each ring gets a Metal5 strap of ``VSS`` and one of ``VDD_RING`` across its Metal4
supply pins. The ``VDD_RING`` straps meet a Metal4 spine beside the column, and a Metal2 strap joins the
spine to the analog pad's core-side pin. Each ``VDD_DIV`` rail is joined to the core rail at its height by
a short Metal1 stub across the halo. ``VSS`` is shared by the core, the rings and the pads.

Timing
------

The configuration clock ``clk`` has a 40 ns period. Each ring's ``OUT`` pin carries a clock of its own,
declared at 80 ns, which is shorter than the period of any ring's divided output at the fast corner
(about 87 ns for ``ring_kit_2``, from the Ring oscillator study, Stage count and divider). All clocks have
200 ps of setup and 50 ps of hold uncertainty. Cells and nets are derated by 5 % early and late, and the
analog pad by 10 %, because its Liberty has the same tables at every corner.

The inputs are driven by an ``sg13g2_buf_4``. ``sin`` and ``update`` have input delays of 0.1 to 2.0 ns
and ``sout`` an output delay of 0 to 2.0 ns, counted from the mean clock arrival. ``own_out`` and
``twin_out`` have the same output delays against each ring clock that can reach them. Every output pad
drives the board's 10 pF, which is the end of the range of the pad's own delay tables and well over the
pin's stated 0.66 pF limit at the slow corner. The sign-off configuration therefore lists the three output
pads' bond-pad pins under ``[[timing.macro_pin]]``, so that their load and slew are held to the range of
those tables instead.

The SDC has five exceptions, in three groups.

- The ring clocks are physically exclusive. Each ring's output reaches only its own multiplexer, and each
  multiplexer passes one ring at a time, so no path joins two ring clocks.
- Paths from ``clk`` into the ring clocks are bounded at 40 ns with no hold check. The enables and the
  select change only on an update edge, when the ring is stopped or about to start, so they have a whole
  configuration period.
- ``rst_n`` is bounded at 5 ns with no hold check, because it is asynchronous and reaches only the
  chain's release synchroniser.

For the same reason as the second exception, sign-off lists ``cfg`` to ``own_out`` and ``twin_out`` as a
static crossing. A select change can cut one pulse at the pad short, and the lab discards that pulse.

Sign-off
--------

The figures below are from ``signoff run signoff/chip.toml --record`` on the build of
``make PDK=ihp-sg13g2 chip`` in the working tree of commit ef33293, and the fresh-clone CI run of 58b98ad
repeated them within the 2 % of its record check. That CI run ended in OPEN, not released, with 29 checks
passed and crossings and drc open.

The chip's LVS takes each ring as a black box there, because the rings' own sign-off passed drc and lvs on
the same GDS files, and it compares their pins. The ring's CDL is given as its netlist all the same. Where the
rings' GDS is newer than their sign-off run, as in a working tree after ``make rings`` alone, signoff
compares our five rings at transistor level instead, and they fail by the kit's KLayout deck while they pass
by Magic (H4 of the Design review).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - bench
     - 5 runs, 621 cycles in the workload, lines and branches 100 %, 30 of 30 mutants caught
   * - gate simulation
     - synthesised and final netlists pass all 5 runs from 4 initial states
   * - die and core
     - 1000 x 1000 um (1000000 um2), core 324.96 x 325.08 um (105638 um2)
   * - utilisation
     - 51.1 % of the core (macros 53771 um2, cells 163.3 um2)
   * - cells
     - 8 kit logic cells and 1 hold buffer, 163.3 um2
   * - wire
     - 7424 um (Metal2 1506, Metal3 3391, Metal4 1500, Metal5 1026 um), 128 vias, no router violation
   * - power in the workload
     - 11.00 mW at typ_1p20V_25C (pads 9.38 mW, chain 1.61 mW), 273.6 nJ over 24.88 us
   * - IR drop
     - ``VDD`` 0.477 mV (0.040 %), ``VSS`` 0.421 mV (0.035 %), ``VDD_RING`` 0 mV

The chain counts with the power of its own sign-off run. The rings' Liberty has no power tables, so the
rings add nothing to the power, and ``VDD_RING`` carries no current in the IR analysis. Its 0 mV shows only
that the net is fed from the analog pad's pin, and the grid check finds every pin and shape on it
connected. The pads' own current is left out. The drop on ``VDD_RING`` is measured instead by ``make ring-supply`` (``mesoring ring-supply``), which runs
OpenROAD's PDNSim on the net alone for each ring running by itself, at the power that its signed-off bench
drew from ``VDD`` (energy a period times frequency), with the source at the analog pad's pin and the
technology LEF's resistance, as sign-off takes it. At ring_x16 and typ it agrees with a hand figure of the
straps and vias within 16.3 % (9.38 against 7.85 mV), the hand figure leaving out the Metal5 strap's run to
the ring's pins. The run on the build of ef33293 gave these drops.

.. list-table::
   :header-rows: 1

   * - ring
     - typ_1p20V_27C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - ring_x1
     - 0.48 mV (0.040 %)
     - 0.27 mV (0.025 %)
     - 0.83 mV (0.063 %)
   * - ring_kit_1
     - 0.38 mV (0.031 %)
     - 0.21 mV (0.019 %)
     - 0.65 mV (0.049 %)
   * - ring_x2
     - 0.51 mV (0.043 %)
     - 0.28 mV (0.026 %)
     - 0.88 mV (0.066 %)
   * - ring_kit_2
     - 0.75 mV (0.062 %)
     - 0.41 mV (0.038 %)
     - 1.28 mV (0.097 %)
   * - ring_x4
     - 1.66 mV (0.138 %)
     - 0.92 mV (0.085 %)
     - 2.86 mV (0.217 %)
   * - ring_kit_4
     - 2.11 mV (0.176 %)
     - 1.17 mV (0.108 %)
     - 3.63 mV (0.275 %)
   * - ring_x8
     - 4.30 mV (0.358 %)
     - 2.37 mV (0.220 %)
     - 7.41 mV (0.562 %)
   * - ring_kit_8
     - 5.10 mV (0.425 %)
     - 2.82 mV (0.261 %)
     - 8.79 mV (0.666 %)
   * - ring_x16
     - 9.38 mV (0.782 %)
     - 5.15 mV (0.477 %)
     - 16.31 mV (1.236 %)
   * - ring_kit_16
     - 10.91 mV (0.909 %)
     - 6.00 mV (0.556 %)
     - 18.94 mV (1.435 %)

The drop grows with the ring's power and with its height in the column, because the Metal4 spine carries
the current up from the pad's strap. The sheet resistance is the LEF's room-temperature figure at every
corner, so the slow corner's drops read low and the fast corner's high. A ring's frequency measured on the
die must be read against its supply at the ring, which at the fast corner lies up to 19 mV under the pad's.
A run of ``signoff run signoff/chip.toml --only power,ir`` with ring_x16's 1.676 mW given as
``power.macro_mw`` instead put 9.21 mV on ``VDD_RING`` and 45.2 mV on ``VDD`` at ring_x16, because sign-off
shares a macro's power among its supply pins (H3 of the Design review).

.. list-table::
   :header-rows: 1

   * - corner
     - setup
     - hold
     - output setup
     - output hold
   * - slow_1p08V_125C
     - 4.602 ns
     - 176.6 ps
     - 26.362 ns
     - 8.785 ns
   * - typ_1p20V_25C
     - 4.754 ns
     - 122.9 ps
     - 30.760 ns
     - 5.465 ns
   * - fast_1p32V_m40C
     - 4.847 ns
     - 84.4 ps
     - 33.086 ns
     - 3.744 ns

The least setup slack is the 5 ns bound on ``rst_n`` at every corner, and the least hold slack is
``update`` into the chain. The worst output paths run from ``cfg[10]`` to ``twin_out`` (setup) and from
``ring_x16`` to ``own_out`` (hold). Paths through the analog pad are estimates, because its views are
typical only.

The kit's density report of the unfilled die gives these global densities.

.. list-table::
   :header-rows: 1

   * - layer
     - density
     - rule
   * - Activ
     - 27.82 %
     - 35 to 55 %
   * - GatPoly
     - 3.17 %
     - at least 15 %
   * - Metal1
     - 25.23 %
     - 35 to 60 %
   * - Metal2
     - 14.24 %
     - 35 to 60 %
   * - Metal3
     - 38.94 %
     - 35 to 60 %
   * - Metal4
     - 39.07 %
     - 35 to 60 %
   * - Metal5
     - 39.75 %
     - 35 to 60 %
   * - TopMetal1
     - 40.66 %
     - 25 to 70 %
   * - TopMetal2
     - 32.88 %
     - 25 to 70 %

What is open:

- The density rules AFil.g, GFil.g, M1.j and M2.j, and M2Fil.h in three of the 800 um windows (at 400 600,
  600 400 and 600 600 um). Fill comes with the kit's filler, the seal ring and the top GDS in the next step
  of the build, with denser GatPoly fill where the kit's filler falls short.
- The reset crossing. Sign-off's check stops at the hardened chain's ``rst_n`` pin, which is no
  flip-flop, and the release synchroniser that the reset scheme needs is inside the chain, where the
  chain's own sign-off judged it and passed.
- The seal ring is not drawn yet.
