Ring oscillator study
=====================

Each inverter drive D has a ring, ``ring_xD``, and a twin, ``ring_kit_D``, written by ``mesoring ring``
from one instance list: 20 inverters (``inv_xD`` or ``sg13g2_inv_D``) and one kit ``sg13g2_nand2_1`` as the
enable, 21 inverting stages in all. The enable's output also clocks the first of seven
``sg13g2_dfrbp_1`` toggle stages, which run on their own supply (``VDD_DIV``), and a kit ``sg13g2_buf_2``
drives the divided output. Both rings of a drive use the same placement script, stage order and fold. The
stages run out along the lowest row, turn, and come back along the third row, and the enable sits in the
kit row between them, so the loop closes over that row. The twin's rows are all CoreSite. Ours alternate
MesoSite and CoreSite, so its inverter rows are 8.82 um apart against the twin's 7.56 um.

Every ring is 101.76 um wide, set by the divider row, and 19.32 um high (1966 um2), and every twin is
16.80 um high (1709.6 um2), from signoff's ``lvs`` figures.

``tb/ring_bench.py`` simulates each ring on its extracted netlist in ``signoff/rings.toml``. It raises
``EN`` at 100 ps, skips two ring periods and measures the next ten. The time step is bounded at a fifth of a
stage delay (period / 42) or finer and is checked against the measured period after the run. The bench
prints the frequency, the first divider stage's toggle frequency over the ring's, the energy drawn from
``VDD`` per ring period, the enable's rising and falling delays from its crossings, the inverters' share of
the period and the slews of a mid-ring inverter.

Stage count and divider
-----------------------

The stage count is a trade between simulation cost and the share of the period taken by the one NAND2,
which is the same kit gate in ring and twin. We measured both counts on rings of the cells' own extracted
netlists, with no wire between the cells, by ``study/ring_stages.py --stages 21 31 --drives 1 16 --jobs 5``
in the working tree of commit 0b73097 (the script was committed unchanged in 49a1977). CPU is that of the
bench and its ngspice runs.

.. list-table::
   :header-rows: 1

   * - ring
     - N
     - typ MHz
     - slow MHz
     - fast MHz
     - CPU, three corners (s)
   * - ring_x1
     - 21
     - 849
     - 527
     - 1307
     - 189
   * - ring_kit_1
     - 21
     - 939
     - 584
     - 1443
     - 197
   * - ring_x16
     - 21
     - 732
     - 458
     - 1113
     - 594
   * - ring_kit_16
     - 21
     - 772
     - 484
     - 1171
     - 595
   * - ring_x1
     - 31
     - 584
     - 363
     - 900
     - 273
   * - ring_kit_1
     - 31
     - 648
     - 403
     - 996
     - 283
   * - ring_x16
     - 31
     - 552
     - 346
     - 839
     - 1096
   * - ring_kit_16
     - 31
     - 582
     - 365
     - 883
     - 1024

The four rings cost 26.2 CPU-minutes at 21 stages and 44.6 at 31, so 31 stages cost 1.70 times as much.
All ten rings with their wiring at 21 stages cost 58 CPU-minutes in CI (below), and 31 stages would
have added about 40 for a smaller enable share, which the benches take out of the measurement anyway
(``nand_rise`` and ``nand_fall``). We chose N = 21.

The divider's last stage must stay below 25 MHz at the fast corner. The fastest extracted ring there is
``ring_kit_2`` at 1464 MHz, so six stages would leave 22.9 MHz and seven leave 11.4 MHz. We chose k = 7, because
six would leave less than 10 % margin and the seventh flip-flop adds only 14 um of width and a few
transistors to each bench.

Rings after extraction
----------------------

Every ring oscillates at the three corners on its extracted netlist, and its first divider stage toggles at
half its frequency (0.49 to 0.51). The figures below come from ``signoff run signoff/rings.toml`` in
``.ci/run`` on a fresh clone of commit d96a32e, tabulated by ``study/ring_figures.py``. The ratio is own
over twin.

=====  ===========  ============  =========  ============  =============  ==========  ============  =============  ==========
drive  own MHz typ  twin MHz typ  ratio typ  own MHz slow  twin MHz slow  ratio slow  own MHz fast  twin MHz fast  ratio fast
=====  ===========  ============  =========  ============  =============  ==========  ============  =============  ==========
1      817          860           0.950      507           534            0.949       1259          1324           0.951
2      924          959           0.963      578           600            0.962       1412          1464           0.964
4      921          914           1.008      576           572            1.008       1405          1395           1.007
8      822          861           0.955      514           539            0.953       1253          1311           0.956
16     695          758           0.917      434           475            0.915       1059          1151           0.920
=====  ===========  ============  =========  ============  =============  ==========  ============  =============  ==========

At the typical corner the enable takes the share of the period below. The inverters' ratio is the twin's
inverter period (the period less the enable's two delays) over ours, so it is the frequency ratio of the
inverters alone. Energy is drawn from ``VDD`` per ring period, with the divider on its own supply.

=====  ============  =============  ===============  ======  =======  ============
drive  enable % own  enable % twin  inverters ratio  own fJ  twin fJ  energy ratio
=====  ============  =============  ===============  ======  =======  ============
1      9.2           9.0            0.952            197     187      1.051
2      10.9          10.8           0.964            324     312      1.038
4      13.2          12.7           1.013            601     610      0.986
8      16.9          16.8           0.957            1217    1165     1.045
16     25.2          23.8           0.935            2411    2257     1.069
=====  ============  =============  ===============  ======  =======  ============

Wire between the stages
-----------------------

``make ring-wires`` writes, for every stage net, the flat net's extracted capacitance less what the cells'
own extracted netlists put on the pins of that net, to ``build/rings/RING_wires.csv``. The rings and their
twins are placed by one script in the same stage order and fold, so the wire that matters is what one ring
carries more than its twin over the whole loop. ``mesoring wires`` sums, over all 21 stage nets, the own
ring's wire less the twin's, and divides it by the twin loop's switched capacitance at typ_1p20V_27C. That
is every stage net's extracted capacitance and the receiving pins' capacitance from the twin
characterisation (the flip-flop's clock pin from our own measurement). The share must lie within 5 % either
way for every drive, and ``make ring-wires`` fails otherwise. The figures below were made by
``make PDK=ihp-sg13g2 test`` and ``mesoring wires`` in the working tree of this change, on commit 34312d7.

=====  =============  ==============  ==============  =========  ==========  =======================  ===
Drive  Own wire (fF)  Twin wire (fF)  Twin loop (fF)  Share (%)  Within 5 %  Largest own - twin (fF)  Net
=====  =============  ==============  ==============  =========  ==========  =======================  ===
1      4.03           8.27            94.8            -4.47      yes         0.207                    s0
2      5.79           6.54            160.3           -0.47      yes         0.629                    s20
4      7.62           7.06            313.0           +0.18      yes         0.271                    s20
8      16.05          9.51            586.7           +1.11      yes         0.731                    s20
16     26.24          9.11            1113.8          +1.54      yes         3.556                    s0
=====  =============  ==============  ==============  =========  ==========  =======================  ===

Every drive lies within the limit. In ``ring_x1`` the twin carries 4.2 fF more wire than ours, because
each kit inverter needs a short jog of about 0.2 fF from one stage's Y to the next A where ours abut. From
x8 up ours carry more, because our inverters put Y at the middle of the cell and A at 0.48 um, while the
kit's wider inverters spread Y across most of the cell. In ``ring_x16`` the enable's output carries 3.6 fF
more wire than in the twin, the largest single difference, which is still 0.3 % of the loop. Its route was
not examined, so the cause (the Metal2 bars of ``inv_x16`` in its way, or the longer row) is not known.

The table per ring keeps the earlier figure, the largest stage net over the median. With abutted stages
the median is a few tenths of a fF or less (``ring_x1`` -0.04 fF), so the ratio is large for every ring
and says little about routing. The largest net is ``s0`` in every ring, the enable's output, which reaches
the first inverter in the row below and rises through the back row to the divider's clock in the top row.

===========  ===========  ============  ===  ================
Ring         Median (fF)  Largest (fF)  Net  Largest / median
===========  ===========  ============  ===  ================
ring_x1      -0.041       2.549         s0   inf
ring_kit_1   0.214        2.342         s0   10.93
ring_x2      0.068        2.651         s0   39.25
ring_kit_2   0.140        2.391         s0   17.10
ring_x4      0.204        2.428         s0   11.88
ring_kit_4   0.199        2.178         s0   10.95
ring_x8      0.584        2.789         s0   4.78
ring_kit_8   0.334        2.141         s0   6.42
ring_x16     0.972        5.660         s0   5.83
ring_kit_16  0.304        2.104         s0   6.91
===========  ===========  ============  ===  ================

Whole divider
-------------

``make rings-long`` (``tb/ring_long.py``) runs ``ring_x1`` and ``ring_kit_1`` at fast_1p32V_m40C on their
extracted netlists until ``OUT`` has risen twice, more than 192 ring periods, and counts the ring periods
between the two edges. The run below was made in the working tree of commit 49a1977 and took 856 s of wall
time and 25.7 CPU-minutes for the two rings.

.. list-table::
   :header-rows: 1

   * - ring
     - ring frequency (MHz)
     - OUT frequency (MHz)
     - ring periods per OUT period
   * - ring_x1
     - 1258.7
     - 9.834
     - 128
   * - ring_kit_1
     - 1324.0
     - 10.344
     - 128

Both divide by exactly 2^7, and the ring frequencies agree with the ten-period benches of the same
layout in the CI run above within 0.001 %.

Cost in CI
----------

The benches of the same run used the ngspice CPU below, by ring and corner, as ``tb/ring_bench.py``
records it. Every bench took one run, so no step or length rerun was needed.

================  =========  ==========  ==========
ring              CPU s typ  CPU s slow  CPU s fast
================  =========  ==========  ==========
ring_x1           47         52          53
ring_kit_1        63         66          63
ring_x2           61         64          62
ring_kit_2        78         78          77
ring_x4           86         86          87
ring_kit_4        106        107         109
ring_x8           130        149         141
ring_kit_8        143        142         145
ring_x16          213        213         205
ring_kit_16       212        204         219
all, CPU-minutes  19.0       19.4        19.4
================  =========  ==========  ==========

The whole ``signoff-rings`` target took 938 s of wall time and 64.1 CPU-minutes, the ring build 86 s
(README, CI).
