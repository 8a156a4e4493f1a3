# Mesoring

Mesoring is a standard-cell library for IHP SG13G2 in which every cell carries its own guard rings: a
closed ptap ring around the NMOS, tied to VSS, and a closed ntap ring in NWell around the PMOS, tied to
VDD. The rings follow the latch-up practice of the SiGe extreme-environment designs that the project
started from (Interface Circuit Designs for Extreme Environments Using SiGe BiCMOS Technology, section 1.4
and section 2.4, and the SiGe Remote Electronics Unit article, section Technology Platform), where frequent
well and substrate contacts and guard bands between opposite device types keep the logic out of latch-up
across a wide temperature range.

The cells are generated in Python with klayout.db on one template (`doc/template.rst`), the MesoSite of
0.48 um by 5.04 um (twelve Metal1 tracks). The rings of abutted cells merge at the shared side bars and
rails, so a row keeps every ring closed. Pins are on Metal2 at the kit's track positions, so the cells
route beside the kit's own in a mixed block. Each cell is to be compared in area, delay and power with the
kit's `sg13g2_stdcell` cell of equal drive, and a shuttle test chip is to measure what the rings cost
across temperature.

## Set-up and use

Both commands do all set-up on a fresh machine (a Python virtual environment in `.venv` with klayout.db,
liberty-parser, matplotlib and pytest). The machine's environment sets `PDK=sky130A`, so the kit is named on the command line. Any
other `PDK`, a missing `PDK_ROOT` or a missing kit folder stops make with a message before anything is
written.

| command | what it does |
| --- | --- |
| `make PDK=ihp-sg13g2` | builds the library into `build/`: layouts in `build/gds/`, CDL and LEF in `build/views/`, extracted netlists, Liberty at three corners in `build/views/lib/` and Verilog with specify delays |
| `make PDK=ihp-sg13g2 test` | Python tests, rebuild, ring check, tap LVS, hybrid-row DRC, characterisation, the sampler and drives blocks, the ring oscillators, their wire report and their prediction, the shift chain, its twin of kit clock buffers and its worked clock-tree stages, the test chip with the rings' and the chain's macro views, a datasheet from this build, `signoff run` on every configuration, and the pending list |

Other targets: `make PDK=ihp-sg13g2 views` copies `build/views/`, the rings' abstract LEF, Liberty and models and
the chain's views into the committed `views/`, which must be done before a commit that changes a cell, its
Liberty, a ring or the chain; `ring-check`, `tap-lvs` and `hybrid-drc` run those
checks alone; `models` extracts, characterises and writes Liberty and Verilog, `liberty` and `verilog`
write them again from the cache without simulating; `hot` writes the 150 C Liberty, which CI neither
builds nor compares, and with `cold` runs the ring sweep over temperature (see Rings); `predict` and `study`
predict the rings and write `doc/study.rst`; `sampler` and `drives-block` place and route the two blocks; `shift-chain` and `shift-chain-twin` the two chains;
`clock-budget` swaps every level-2 clock buffer of the chain for each weaker cell by an ECO and times it (see Blocks); `rings`, `ring-wires` and `rings-long` build
the ring oscillators, report their wires and prove their divider (see Rings); `ring-views`, `chain-views`,
`pad-liberty` and `chip` write the macro views and build the test chip (see Test chip); `datasheet` writes `doc/datasheet.rst`
from the build; `flexcell-probe` repeats the flexcell evaluation below.

## Sign-off

The project needs the machine's `signoff` command, which is its sign-off. The project configures it in
`signoff/NAME.toml`, with the locked limits included, and writes no runner or test of its own for what
it checks. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
item that failed is on `signoff/pending`, the one list of what is not met yet, which also holds every cell,
view, ring and fault of the plan that is not built. No release is cut while it holds a row.

The ring check (`rules/ring_check.lydrc`, run by `make ring-check`) is the project's own. It checks that
every NMOS gate lies in a hole of a closed ptap region, every PMOS gate in a hole of a closed ntap region
inside NWell, and that each ring reaches the net labelled VSS or VDD through Cont and Metal1. A missing or
unreadable layout or report is an error, never a pass.

The tap LVS (`make tap-lvs`, mesoring/checks/taplvs.py) stands in for a check that signoff cannot make.
signoff's lvs reads the kit's `ptap1` and `ntap1` as wires, so it cannot judge the rings. `make tap-lvs`
runs the kit's KLayout LVS deck from `$PDK_ROOT` (deep mode, through `$PYTHON_EXE`) on each cell against
its CDL, whose tap devices take their area and perimeter from the template. The deck extracts a ptap1
only under the Substrate marker with a `sub!` label and an ntap1 only on NWell with a `well` label, never
under nSD, and it compares tap area exactly, so a gap in a ring is a mismatch. A cell fails when the
netlists differ, when no ptap1 or no ntap1 is extracted, or when a tap is not matched exactly. Its row
in `signoff/pending` is `library:lvs:tap_devices`.

The hybrid-row check (`make hybrid-drc`, mesoring/checks/hybrid.py) stands in for a check that signoff cannot
make. signoff's abutment joins kit cells only of the cell's own height, so it never sees a `MesoHybrid`
row pair, where a CoreSite row and a flipped MesoSite row share a rail. The check places each built cell,
in both flips (FS and S), in a MesoSite row between two rows of fixed kit cells (sg13g2_inv_1, dfrbp_1,
nand2_1, buf_4, inv_4, tiehi, inv_16, fill_1 and inv_1, reversed in the upper row), so that our row shares
VDD below and VSS above. It adds the same kit rows alone, then runs the kit's KLayout DRC deck from
`$PDK_ROOT` (deep mode, density off, one process, through `$PYTHON_EXE`) once on the whole arrangement,
and counts markers by stack, rule and shared rail. Any marker fails, the kit rows alone included, and a
missing layout, a failed run or a report without the Cnt.b and Cnt.b1 sections is an error. It is listed
as `library:abutment:hybrid` in `signoff/pending`. The rings are the first blocks with MesoHybrid row
pairs that signoff judges, and its drc passes the five inverters and fill there, but the buffers and ties
meet kit rows only in this check.

## Package

| folder | what it holds |
| --- | --- |
| `mesoring/` | `kit.py` (kit paths and layers), `template.py` (the template table), `liberty.py` (the Liberty reader, with units and library defaults) |
| `mesoring/layout/`, `mesoring/cells/`, `mesoring/views/` | drawing, the cell generators, and the CDL, LEF and Verilog writers |
| `mesoring/characterise/` | ngspice decks, the run pool, tables and the Liberty writer |
| `mesoring/checks/` | the ring check, the tap LVS, the hybrid-row DRC and the report reader they share |
| `mesoring/rings/` | the ring instance list and its writers, the wire report and the rings' Liberty loads |
| `mesoring/analysis/` | the datasheet, the ring prediction, the ring study and the clock-tree figures of the shift chain |

## Characterisation

`mesoring characterise` simulates the netlists of `signoff extract` with the kit's models, on 10 slews by 9
loads, with slew points at 3, 8 and 40 ps and each drive's fanout-of-one load in the index, and `mesoring liberty`
writes one file a corner (typ_1p20V_27C, slow_1p08V_125C, fast_1p32V_m40C) into `build/views/lib/`.
signoff's `logic`, `liberty` and `arcs` judge them in `signoff/mesoring.toml`, and the committed copies in
`views/lib/` are paired under `[[rebuilt]]`. Twelve kit cells, characterised by the same code from their
extracted layouts, are held to the kit's own Liberty by `signoff/kit_twins.toml` (`reference`, median error
at most 10 %); the second drives' Liberty is judged in `signoff/drives.toml`. The method, the grid, the
twins' errors and the delays beside the twins are in
`doc/characterisation.rst`. The library defaults (`default_max_fanout : 8` and
`default_max_capacitance : 0.3` among them) are read from the kit's Liberty of the same process and supply
each time a file is written, so that a flow sees the kit's fanout limit on our cells too. On 8 cores `make PDK=ihp-sg13g2 models` takes 169 s of wall time from an empty
cache for all cells, twins and corners (420 ngspice runs, about 22 minutes of CPU, in the working tree of
commit 7ab4a93).

## Cells

The seven central cells are built: inv_x1, inv_x4, buf_x8, clkbuf_x16, tiehi, tielo and fill. So are the
five second drives, inv_x2, inv_x8, inv_x16, buf_x2 and clkbuf_x4, whose Liberty is
`mesoring_drives_CORNER.lib` beside `mesoring_CORNER.lib`. Sizes, areas beside the kit twins, design
choices, the inverters' input capacitance beside the kit's, the gate feeds of the long stages, the clock
buffers' edge balance and the fill's leakage are in `doc/cells.rst`. The fill cell carries a testbench of
its own (`tb/fill_leakage.spice`, at most 1 nA from VDD to VSS at every corner), and
`tb/clkbuf_x16_edges.spice` and `tb/clkbuf_x4_edges.spice` print the clock buffers' rise and fall delay.
`tb/input_capacitance.py` measures each inverter and its kit twin by one bench, and
`signoff/drives.toml` holds the ratio to at most 1.08.

`signoff/mesoring.toml` judges the central cells and `signoff/drives.toml` the second drives. `make test`
runs the second only when the first has not failed, so that the central cells and their block are judged
first.

`doc/datasheet.rst` is generated by `make PDK=ihp-sg13g2 datasheet` (`mesoring datasheet`) from the Liberty
of a `make models` run, which it names. It sets every cell beside the kit cell of equal drive at the three
CI corners, with the kit cell taken both from the kit's Liberty and from our twin run: area, delay and
output slew at a 40 ps input slew and the fanout-of-one load, input capacitance, leakage and switching energy
a cycle, with a KLayout picture of each layout and a delay-against-load plot of each logic cell. Leakage is
that of the transistors alone, because the extracted netlists hold no well or substrate junction.

## Blocks

The sampler (`flow/sampler/`) is a structural netlist of 16 instances that uses every row cell: an inverter
chain, a buffer chain, two clock buffers driving four inverters, and the two ties on output ports, with fill
inserted by the flow. `make PDK=ihp-sg13g2 sampler` places and routes it with OpenROAD-flow-scripts on the
ihp-sg13g2 platform, with our LEF, Liberty and GDS merged in. The block is built to suit our cells:

- `PLACE_SITE=MesoSite`, our ties and `buf_x8` as the smallest buffer are given on the flow's command line,
  because the platform sets them unconditionally.
- Every `sg13g2_*` cell is don't-use, `DONT_BUFFER_PORTS = 1`, and every instance and signal net is
  dont_touch before the floorplan (after the supply pins are connected), so that no repair step removes,
  resizes or buffers the chains. The block has only a virtual clock, so there is no clock tree.
- `flow/make_tracks.tcl` puts Metal2 on the kit's 0.48 um pitch from offset 0 and Metal1 on 0.42 um, and
  `flow/pdn.tcl` runs Metal1 rails on the 5.04 um rows, tied by two Metal4 straps a net.
- The die is 49.92 um by 40.32 um, with the core on the track grid.

`tests/built/test_sampler.py` compares the masters and instances of `6_final.odb` with the row-cell list and
the netlist, and checks that every row is a MesoSite row and every pin is connected. signoff's `routed` check
in `signoff/mesoring.toml` runs the kit's DRC and an LVS on the block's GDS.

The drives block (`flow/drives/`, `make PDK=ihp-sg13g2 drives-block`) is the same flow on 16 instances of
the second drives (an inverter chain inv_x2, inv_x8, inv_x16 into four inv_x8, a buf_x2 chain, and two
clkbuf_x4 driving four inv_x2). It shares the sampler's settings in `flow/mesosite.mk` (die, tracks,
`flow/pdn.tcl`, `flow/dont_touch.tcl` and the virtual clock of `flow/virtual_clock.sdc`), and adds both
Liberty files and `buf_x2` as the smallest buffer. It is filled with the central `fill`, so `signoff/drives.toml`
lists fill as a `[[cell]]`, which signoff's block LVS needs. `tests/built/test_drives_block.py` holds its
masters to the five cells and fill.

The shift chain (`rtl/shift_chain.v`, `flow/shift_chain/`, `make PDK=ihp-sg13g2 shift-chain`) is the first
block on MesoHybrid rows: 130 kit flip-flops chosen by synthesis, clocked through a tree of `clkbuf_x16` and
`clkbuf_x4`, with kit logic and kit repair buffers on the CoreSite rows and our tree, tie and fill on the
MesoSite rows. It shares `flow/views.mk` (our views and tracks) with the MesoSite blocks, and has its own
PDN script, SDC and post-tree repair (`flow/post_cts.tcl`). `tests/built/test_shift_chain.py` reads its
`6_final.odb`, `signoff/shift_chain.toml` signs it off at the three corners, and `make clock-stage` gives the
tree's latency, skew and slew at each corner and works its buffer stages by hand beside signoff's timing
report. `doc/shift_chain.rst` is its engineering note.

The twin chain (`flow/shift_chain_twin/`, `make PDK=ihp-sg13g2 shift-chain-twin`) is the same RTL,
floorplan and flow with a tree of the kit's `sg13g2_buf_16` and `sg13g2_buf_4` on CoreSite rows and none
of our cells. `signoff/shift_chain.toml` judges it too, with `-D chain=shift_chain_twin`, and what differs
between the two chains is in `signoff/shift_chain.tree.toml` and `signoff/shift_chain_twin.tree.toml`.
`tests/built/test_shift_chain_twin.py` holds its tree to the kit's buffers. The chain's sign-off plants
the weak clock-buffer fault (`tests/faults/weak_clock_buffer.patch`): an ECO by `flow/eco_swap.tcl` on the
final database makes one level-2 buffer a kit `sg13g2_buf_1`, and signoff's fast hold item must fail.
`make clock-budget`, outside CI, measured every such swap first. `make clock-tree` times both routed
trees with our Liberty and the twin characterisation for `doc/study.rst`.

## Rings

Each inverter drive has a ring oscillator, `ring_xD` for D = 1, 2, 4, 8 and 16, and a twin `ring_kit_D`
built from `sg13g2_inv_D`. A ring is 20 inverters and one kit `sg13g2_nand2_1` as the enable stage (21
inverting stages), whose output also clocks the first of seven `sg13g2_dfrbp_1` toggle stages. A kit
`sg13g2_buf_2` drives the last stage to the output pin.

| pin | direction | function |
| --- | --- | --- |
| `EN` | in | enable, high to run; low also holds the divider in reset |
| `OUT` | out | ring frequency divided by 128 |
| `VDD` | supply | the enable and the inverters |
| `VDD_DIV` | supply | the divider and the output buffer, so that the ring's own energy can be measured apart |
| `VSS` | ground | shared |

`mesoring ring` (mesoring/rings/ring.py) writes each ring and twin from one instance list: the structural
Verilog in `rtl/`, the CDL schematic and a placement script in `build/rings/RING/`. `make PDK=ihp-sg13g2
rings` then runs `flow/rings/ring.tcl` in OpenROAD for all ten in parallel. The rows are made by the
script, from the bottom: inverters out (MesoSite for our ring, CoreSite for the twin), the enable (CoreSite),
inverters back, and the divider (CoreSite). The stages run out along the lowest row and back along the
third, so that the loop closes over the enable's row, and every inverter is turned so that its output
faces the next stage's input. Every instance is fixed by the script, with no placer. The ring's rows get
Metal1 rails and Metal4 straps from `flow/rings/pdn.tcl`, the divider row gets a rail and pin of its own,
fill goes into every gap, and the router joins the rest on Metal2 and Metal3. KLayout then streams the GDS
with the flow's own merge script, and OpenROAD writes an abstract LEF.

`signoff/rings.toml` (kind analog) runs drc, lvs, pex and lef on each ring, and `tb/ring_bench.py` on its
extracted netlist at the three corners. `make ring-wires` writes the wire of every stage net, the flat
net's extracted capacitance less the cells' own on their pins, to `build/rings/RING_wires.csv`, and fails
unless, for every drive, the own ring's wire less the twin's, summed over the loop, is within 5 % of the
twin loop's switched capacitance at typ_1p20V_27C. `make predict` (`mesoring predict`, in `make test`)
predicts every ring's frequency at every CI corner from our Liberty and the twin characterisation, the
wires and the flip-flop's clock pin, and fails where a ring more than 15 % off has no row
`testchip:ring:prediction:RING_CORNER` on `signoff/pending`, or where such a row stands for a ring within
it. Outside CI, `make cold` and `make hot` run every ring bench at the typical process over -40, 27, 125
and 150 C and at the slow corner at 150 C, which `make hot` also predicts from its 150 C Liberty, and
`make rings-long` proves the whole divider at the fast corner. `make study` writes `doc/study.rst` and its
plot from those runs.

## Test chip

The test chip (`rtl/chip.v`, top `chip`, `flow/chip/`) is a 1 mm by 1 mm die with 16 pads of the kit's
`sg13g2_io` library, the shift chain as a hardened macro, the ten rings as macros in one column, and a
decoder and two 5-to-1 multiplexers of kit cells that bring one own ring and its twin out to `own_out` and
`twin_out`. The rings' `VDD` is `VDD_RING`, which comes in on an `sg13g2_IOPadAnalog`, so that their energy
can be measured on the die. `doc/chip.rst` is its engineering note, with the pad map and the configuration
bits.

Nothing that was signed off below the chip is built again inside it:

- `make ring-views` (`mesoring ring-views`, mesoring/rings/macro.py) writes each ring's Liberty at the kit's
  three corners, with `EN`'s capacitance simulated on the ring's extracted netlist and `OUT` driven as the
  kit's `sg13g2_buf_2`, and a Verilog model that oscillates at the ring's signed-off typical frequency and
  divides by 128. They are committed in `views/rings/` beside the abstract LEF. The arc from `EN` to `OUT`
  carries the A to X tables of that buffer alone and is not the ring's own time from `EN` to `OUT`, which is
  far longer because it takes the ring's start and the divider's seven stages. The chip's timing does not use
  the arc, because each `OUT` is a clock.
- `make chain-views` writes the chain's abstract LEF and a timing model at each corner from its routed
  database and sign-off's extraction, one corner a session, from `flow/shift_chain/views.sdc`, which gives the
  clock port no driving cell. They are committed in `views/chain/`.
- `make pad-liberty` cuts `sg13g2_IOPadAnalog` from the kit's slow, typical and fast I/O Liberty, which the
  platform's files lack (`flow/chip/pad_liberty.py`). It leaves out the pad pin's `function`, which names the
  pin itself and which gate simulation would read as a loop.
- `make chip` runs OpenROAD-flow-scripts with the platform's pad script, fixes the chain and the ring column
  (`flow/chip/macros.tcl`), builds the core grid (`flow/chip/pdn.tcl`) and the ring column's `VDD_RING` and
  `VSS` straps (`flow/chip/ring_supply.tcl`), streams the GDS again with one copy of every cell
  (`flow/chip/stream.py`), prints the kit's global densities of the unfilled die, and runs
  `tests/built/test_chip.py`.
- `make ring-supply` (`mesoring ring-supply`) measures the static drop on `VDD_RING` from the analog pad's pin
  to each ring running alone at its bench power, by OpenROAD's PDNSim with the technology LEF's resistance,
  because signoff shares a macro's power among its supply pins and the rings' Liberty carries none.

`signoff/chip.toml` gives each ring a `[[macro]]` with its CDL as netlist, the chain a `[[macro]]` whose
`levels` check needs the chain's own pass, and the pads their Liberty. In CI the chip's LVS takes each ring
as a black box, because the rings' own sign-off passed drc and lvs on the same GDS file (design review H4). Its `[[rebuilt]]` pairs hold the
committed ring and chain views to the ones just built. The kit's density rules stay open until fill comes
with the seal ring, as `signoff/pending` lists.

## Why klayout.db and not flexcell

The first candidate was PDKMaster with c4m-flexcell and c4m-pdk-ihpsg13g2. `make PDK=ihp-sg13g2
flexcell-probe` (study/flexcell_probe.py) draws flexcell's `inv_x1`, `inv_x4` and `buf_x8` on three
canvases, writes them to GDS and runs `signoff run ... --only drc` on them. The earlier evaluation reported
15 markers (pSD.d, pSD.e, pSD.f, pSD.j, Cnt.g1) on a 0.48 um by 5.04 um canvas. That set did not come back
with c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3 and signoff 1.6c, in the run of `make PDK=ihp-sg13g2
flexcell-probe` made for this README (30 s):

| canvas | inv_x1 | inv_x4 | buf_x8 |
| --- | --- | --- | --- |
| flexcell's own, 0.80 x 5.31 um, rails 1.12 um | 0 | 0 | 0 |
| 0.48 x 5.04 um, flexcell's rails of 1.12 um | 0 | 0 | 0 |
| 0.48 x 5.04 um, our rails of 0.44 um | 24 | 39 | 142 |

The 205 markers on the last canvas are, by rule: Gat.c 28, CntB.b2 24, Cnt.j 20, CntB.a 20, Cnt.f 16,
CntB.d 16, Cnt.b 14, pSD.i 14, Cnt.d 12, CntB.a1 10, CntB.h1 10, M1.c1 10, CntB.j 8 and LU.a 3, all at the
rail taps and the gate ends beside them. The cells were checked alone, as flexcell writes no LEF, so no
abutment was run.

The deciding reason is topological and does not depend on the marker count. Flexcell runs each gate poly
straight from the NMOS to the PMOS and places the input contacts between the two diffusions, which is
exactly where a closed ring must pass. Cutting the poly and bridging it in metal means redrawing the middle
of every cell, so klayout.db does the whole job and the probe is kept to repeat the comparison on a newer
flexcell.

## CI

`.ci/run` installs what it uses, runs `make PDK=ihp-sg13g2 test` and prints the pending list. The test
target runs its parts as independent make targets under `make -k -j$(nproc)`, so that the Python tests,
the own checks, the characterisation, the blocks, the rings, the chip and the seven signoff runs share the cores,
and each target prints its wall and CPU time on a `time:` line. The rings need only the drawn cells, so
their build and signoff run start first and run beside the characterisation. The shift chain starts as soon
as the Liberty is written, and its twin, which needs none of our views, at once. The chip's flow starts once
the rings and the chain are built, and its sign-off once the chain's sign-off has passed and the macro views
are written.

| target | cost in `.ci/run` on a fresh clone of commit 1295e26, empty HOME, 8 cores (wall, CPU) |
| --- | --- |
| whole `.ci/run`, including the virtual environment | 1777 s for `make test`, 29 min 38 s in all, 206.9 min of CPU (user and system) |
| `rings`, ten rings placed, routed and streamed | 114 s, 2.4 min |
| `signoff-rings` (spec 1236 s, drc 174 s, faults 96 s, lvs and pex 26 s as signoff prints them) | 1333 s, 74.8 min |
| `ring-views`, after `signoff-rings` and `ring-wires`, and `ring-views-test` | 66 s and 12 s, 6.4 and 0.2 min |
| `predict` and `ring-supply`, after `signoff-rings` (and `chip`) | 3 s and 13 s, 0.04 and 0.5 min |
| `pytest` (ring check, tap LVS, hybrid-row, datasheet, wire, prediction, study, clock-stage, clock-budget, clock-tree, pad Liberty, chip master, ring macro and ring supply cases, characteriser and input-capacitance tests with their ngspice runs) | 1257 s, 9.4 min |
| `characterise`, 25 cells at three corners on 8 workers, 10 slews by 9 loads | 695 s, 37.6 min |
| `sampler`, the flow from netlist to GDS and its test | 197 s, 2.2 min |
| `drives-block`, the same for the second drives | 227 s, 3.3 min |
| `shift-chain`, the flow from RTL to GDS and its test | 309 s, 5.2 min |
| `shift-chain-twin`, the same for the twin chain, from the start of the job | 331 s, 5.5 min |
| `chip`, the flow from RTL to GDS after `shift-chain` and `rings` (the stream, the density report and the test follow it, untimed) | 277 s, 4.8 min |
| `signoff-mesoring` (faults 380 s, routed 65 s, abutment 55 s as signoff prints them) | 447 s, 10.0 min |
| `signoff-drives`, after `signoff-mesoring` | 37 s, 3.0 min |
| `signoff-shift_chain` (lvs 159 s, drc 157 s, ir 153 s, mutants 151 s as signoff prints them) | 248 s, 9.4 min |
| `signoff-shift_chain_twin` (drc 197 s, sdc, ir and exceptions 149 s each as signoff prints them) | 200 s, 6.8 min |
| `signoff-chip`, after `signoff-shift_chain`, `chain-views` and `ring-views` (drc 205 s, mutants 140 s, lvs 139 s, macros 138 s as signoff prints them) | 207 s, 12.6 min |
| `clock-stage` and `clock-tree`, after both chains' sign-off | 14 s and 22 s, 0.3 and 0.4 min |
| `signoff-kit_twins` | 39 s, 1.5 min |
| `ring-bench-test`, `ring-wires` | 196 s, 5 s |
| `hybrid-drc`, `tap-lvs`, `ring-check`, `datasheet-test` | 316 s, 304 s, 136 s, 47 s |

The rings' build and signoff run are the longest chain, with their 30 bench runs beside the
characterisation, the Python tests and the blocks. The ring views and the chip's sign-off follow them and
end the job. `make test` took 1777 s, 115 s more than the 1662 s of the fresh-clone run of ee9a37c, before the chip. The shift chain's flow, sign-off and worked stages follow the
characterisation and end before the rings do, and the chip's flow runs beside them. A 2-core machine should
need about 105 to 115 minutes, from the 207 minutes of CPU. That estimate was not run.

`make cold` and `make hot` are not in CI. In the run named in `doc/study.rst` they shared the 8 cores with
a fresh-clone CI run for most of their time, and took 1210 s (47 CPU-minutes) and 305 s, 790 s and 340 s
(the 150 C characterisation, the typical sweep at 125 and 150 C, and the slow sweep at 150 C; 14, 49 and 24
CPU-minutes). Alone on 8 cores an earlier run took 21 min 26 s for both. `make clock-budget` took 390 s of
wall time and 26 CPU-minutes for its 24 swaps on 6 workers, beside a sign-off run.
