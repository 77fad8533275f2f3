# Imzed

Imzed characterises the three-state and data arcs of standard cells from the open process kits in ngspice and writes Liberty that OpenSTA and Yosys read. It is meant for the timing engineer who does not trust the Z-transition numbers shipped with a kit. Every table value comes from Imzed's own ngspice runs on the cell's transistor netlist. The kit's Liberty supplies only the header, the thresholds, the driver waveform and the starting index grids, and no table value is copied from it. A run that fails gives no value, and its arc is left out of the library and listed.

Release 1 covers these cells and corners:

| kit | cells | netlist | corners |
|---|---|---|---|
| sky130_fd_sc_hd (`sky130hd`) | ebufn_2 (active-low enable TE_B), einvp_1 (active-high TE), einvn_8 (active-low TE_B), mux2i_1, inv_1, buf_1, nand2_1 | Magic extraction of the kit's `.mag`, capacitance only | ff (1.95 V, -40 C), tt (1.80 V, 25 C), ss (1.60 V, 100 C) |
| sg13g2_stdcell (`ihp-sg13g2`) | sg13g2_ebufn_2, sg13g2_a21oi_1, sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1 | the kit's SPICE netlist, plain | fast (1.32 V, -40 C), typ (1.20 V, 25 C), slow (1.08 V, 125 C) |

The inverter and the buffer of each Release 1 kit are the audit's reference cells: they show, per corner and table, how far the kit's own tables lie from the device models on this machine, against the typical corner (section Audit). With nand2_1 they give ABC the cells it needs to map the logic around the three-state drivers with `abc -liberty` (section Yosys mapping). They are characterised, refined and judged like every other cell.

The sky130hd ff and ss corners are characterised and audited but left out of the committed libraries, because they miss the kit median (section Accuracy).

Release 3 adds `sky130hdll`, whose ebufn_2 is characterised beside hd's ebufn_2 at the hdll kit's three conditions and compared with it on a common grid (section hdll twin). Only its ss_n40C_1v44 library is written; the other two corners miss the kit median.

## Commands

Set up a virtual environment once, so that the package and its Python dependencies do not go into the system's Python, and set `PDK_ROOT` to the folder that holds `sky130A` and `ihp-sg13g2`:

```
python3 -m venv .venv
. .venv/bin/activate
export PDK_ROOT=/path/to/pdks
```

Then you need two commands, both run from the repository root on a machine with the tools below. Each installs the package into the Python that `python3` names, which is the environment's once it is activated.

| command | what it does |
|---|---|
| `make audit` | installs the package, characterises every cell of the three kits at every corner with the own checks, runs `signoff run` on the three configurations, maps a small design with Yosys, audits the kits' tables, writes the twin report and prints the pending list |
| `make test` | installs the package with its test extra and runs the pytest suite |

`make samples` copies the libraries and unseen-point reports of `make audit` into `lib/` and `reports/unseen/`, which are committed. `.ci/run` runs the tests and a fixed sample of the main job on a fresh clone, and fails when any step fails.

The steps can also be run one at a time, once the package and its dependencies are installed into the environment with `make install` (or `pip install -e .`). Without them `python3 -m imzed` stops on the first missing module, such as `No module named 'liberty'` (liberty-parser).

```
python3 -m imzed characterise --kit sky130hd --corner ff --corner tt --corner ss
python3 -m imzed check --kit sky130hd --corner tt
signoff run signoff/sky130hd.toml
python3 -m imzed.pending --check --left-out build/reports/left_out.sky130hd.tt.txt
```

`python3 -m imzed.pending` reads the repository's `signoff/pending` unless you name another list.

Every `imzed` command can be run from any folder. It reads its grids from `grids/KIT.toml` of the repository that holds the package, or from `--grids FILE`, and it checks the whole file before any simulation. Every table must name a known corner and timing type, hold no key but those that `imzed grid` and `imzed refine` write, and be the only table of its arc, and its index values must be finite, positive and strictly increasing. Every timed arc of the release cells and corners asked for must have its table. A cell outside the release is measured on the kit's index values instead. An error names the file, the table and the value.

| option | meaning |
|---|---|
| `--kit` | `sky130hd`, `ihp-sg13g2` or `sky130hdll` |
| `--corner` | a corner of the kit, repeated for several |
| `--cell` | a cell of the release, short or full name, repeated for several (default: every cell of the release) |
| `--outside-release` | accept a kit cell that the release does not cover; its library says so in its header comment, and no `signoff` configuration judges it |
| `--jobs N` | ngspice processes at once, one thread each (default: every core that the process may use) |
| `--out DIR` | folder of everything written (default: `build`) |
| `--grids FILE` | grids file to measure on (default: the repository's) |
| `--unseen-from REPORTS` | `imzed characterise` only: take the unseen-point verdicts from the committed reports in this folder (`reports/unseen`) instead of running the check. A verdict stands only for the very library that its report judged (equal SHA-256), and a cell whose library differs is left out and listed |
| `--run-unseen CELL` | `imzed characterise` only, with `--unseen-from`: run the unseen-point check of this cell all the same, repeated for several |

| exit status | meaning |
|---|---|
| 0 | everything asked for was written and passed |
| 1 | a run, a check or an arc failed, or a cell, corner or arc asked for was left out; the last lines name each item and its reason, and the rest of the library is still written |
| 2 | bad input: an unknown kit, corner or cell, a cell outside the release without `--outside-release`, a missing or wrong `PDK_ROOT`, a bad grids file, a file or folder named on the command line that is missing or is not of its kind, a `--libs` folder of `imzed sdf write` without the library of every cell of the bus at a written corner, or a `--state` of `imzed sdf check` that is not INSTANCE/PIN=0 or 1 of an instance in the file, said in one line on standard error |
| 130, 143 | interrupted by SIGINT (Ctrl-C) or SIGTERM, said in one line (129 for SIGHUP) |

`imzed sdf check` exits 1 when it prints any of the findings below, and 0 when it prints none. A garbled file, or a COND that the `--state` given cannot evaluate, also exits 1 with its line and column.

| finding | reason it fails |
|---|---|
| INCREMENT sums below zero | a delay below zero after the increments, judged for the plain entries, each COND and the CONDELSE entries of a path on their own |
| triples not ordered min ≤ typ ≤ max | the parts of a triple out of order, judged for the plain entries, each COND and the CONDELSE entries of a path on their own |
| three-state slots without a delval of their own, with `--liberty` | an annotator fills such a slot from another delval, as from the two delvals that OpenSTA writes on an enable path |
| three-state slots not judged, for a file with IOPATH entries and no `--liberty` | a gap and not a fault of the file: without the cells' Liberty no path is known to be three-state, and a check that cannot run fails |
| COND and CONDELSE entries left out for want of a `--state` | a gap as well: the conditional entries of an instance without a state are neither annotated nor judged for order or three-state slots |

`imzed characterise` plans every corner before it simulates, so its progress lines on standard error count against the whole run: the characterisation decks and the unseen-point decks that their three-state arcs will need. A deck asked for again, such as a pull-resistor deck of the unseen-point check, is counted once. The estimate of the time left weighs each deck by its work, the number of circuit instances times the output time points of its transients, at the rate of the decks timed so far, and a running deck's time so far is taken off. A pull-resistor deck has no transient and counts for nothing, because its time is mostly ngspice's start. No estimate is given until decks holding 5% of the planned work have been timed, because a short deck says little about a long one. A deck taken from the cache counts as done, and the cache keeps the time each deck took, so a resumed run gives an estimate before any of its own decks has ended. While decks run, a line every 10 s names each running deck and how long it has run. `imzed refine` also exits 1 when a table still misses after six passes, naming each.

One Ctrl-C, SIGTERM or SIGHUP stops any `imzed` command. Every running ngspice is killed, no queued deck starts, and the command prints one line and exits with 128 plus the signal's number. ngspice runs in a session of its own, so a Ctrl-C in the terminal reaches only Imzed, which kills the decks and never reports them as failed. Nothing from a killed deck is cached, and the run folders are removed.

`imzed check` reads the libraries in `--libs DIR`, by default `OUT/lib`, where `imzed characterise` writes them. `--only evidence` judges the committed libraries instead, in the repository's `lib/` by default. The command prints the folder it reads, and a missing library is an error that names the path it looked for.

## Tools

| tool | version used | used for |
|---|---|---|
| Python | 3.11 | the `imzed` package (numpy, scipy, lark, liberty-parser, matplotlib; pytest for the tests) |
| ngspice | 45 | every measurement, one thread per process |
| Magic | 8.3 | capacitance-only extraction of the kit's `.mag` views (`extract/extract.tcl`) |
| OpenSTA (`sta`) and Yosys | 3.1.0 and 0.69 | reading the written Liberty in the tests, and mapping `synth/bus_mux.v` onto the written cells |
| Icarus Verilog (`iverilog`, `vvp`) | 13 | simulating the mapped design against its RTL in the tests |
| IHP SG13G2 PSP models | the kit's `cornerMOSlv.lib` and OSDI files | SG13G2 runs, with `PDK=ihp-sg13g2` set and the kit's `.spiceinit` plus `set num_threads=1` in each run folder |
| `signoff` | 1.6c | the project's sign-off: it re-simulates the written libraries and judges them |
| GNU patch | any | applying the planted faults in `tests/faults/` |

Every Python package named in `pyproject.toml` is served by PyPI, so none is replaced.

`signoff` is the sign-off of this project. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list `signoff/pending`, which is not a sign-off.

## Outputs

| path | contents |
|---|---|
| `build/extracted/CELL.spice` | the netlist characterised, which `signoff` also simulates (extracted on sky130, copied from the kit on SG13G2) |
| `build/lib/KIT/CORNER/CELL.lib` | one complete Liberty library per cell and corner, placed once every check of its run has passed |
| `build/reports/left_out.KIT.CORNER.txt` | every arc, cell or corner left out of a library, with its reason |
| `build/reports/unseen.KIT.CORNER.txt` | the unseen-point check, one line per three-state table, with the SHA-256 of each library it judged |
| `build/reports/owncheck.KIT.CORNERS.txt` | the output of `imzed check` |
| `build/signoff/NAME/report.json` | the `signoff` report of `signoff/NAME.toml` |
| `build/runs/pPIDwN/` | the run folder of worker N of process PID, in which each of its ngspice decks runs (`deck.sp`, `.spiceinit`, `deck.log`), each deck in place of the one before. The folders are removed when every deck of a run has passed, and when a run is interrupted or stops on an error; after a failed deck they are kept, with its `deck.log` |
| `build/cache/KEY.json` | the measured result of every deck, named by the SHA-256 of the deck with the content of every file it includes, its `.spiceinit` and the ngspice version, so that a deck run before is not simulated again |
| `lib/KIT/CORNER/CELL.lib` | committed libraries, generated by `imzed characterise --kit KIT --corner CORNER` and copied by `make samples` |
| `reports/unseen/KIT.CORNER.txt` | committed unseen-point reports of the same run, copied by `make samples`, for every corner, left-out ones included |
| `build/reports/findings.KIT.CORNER.csv`, `.md` and `.entries.csv` | the audit's findings, one row per cell, arc, corner and table, and every entry it compared |
| `build/reports/histogram.KIT.CORNER.png` | signed error of the kit's tables per arc class at one corner, its title marking a left-out corner |
| `build/synth/KIT.CORNER.v` | `synth/bus_mux.v` mapped onto the written libraries of one corner, with its log, its `stat` and the one library that ABC read (`KIT.CORNER.lib`, merged from the written ones) |
| `build/sdf/opensta.sdf` | the SDF that OpenSTA writes for `designs/bus/bus.v`, with its `report_dcalc` beside it |
| `build/sdf/KIT.bus.sdf` | the project's SDF of the kit's bus design, written by `imzed sdf write`, with the `report_dcalc` runs of its slot check and read-back in `build/sdf/KIT.slots/` and `KIT.bus.readback/` |
| `build/sdf/bus.KIT.CORNER.sdf` | the same design's SDF of one written corner, (early::late), with its slot check and read-back in `build/sdf/KIT.CORNER.slots/` and `bus.KIT.CORNER.readback/` |
| `build/reports/sdf_slots.KIT.txt` | the slot check, one line per slot part |
| `build/paths/KIT.CORNER/` and `build/reports/paths.KIT.txt` | the completed path decks with OpenSTA's raw ones, and the playback report, one line per path |
| `reports/findings.KIT.md` | committed short findings per kit: the counts per action and corner, the kit median per corner, the reference cells' ratios, the text histograms and the rows with an action, written by `imzed audit` |
| `build/reports/twin.sky130hdll.csv` and `reports/twin.sky130hdll.md` | every common-grid point of the hd and hdll ebufn_2 twins, and the committed twin report, written by `python3 -m imzed.twin` |
| `reports/disable_convention.sky130hd.tt.md` | the disable convention study, generated by `imzed study --kit sky130hd --corner tt` and committed |

`signoff` judges the committed libraries, and its `[[rebuilt]]` entries require the ones that CI rebuilds to equal them.

## Conventions

Delays are measured from the input's 50% to the output's 50% crossing, and slews from 20% to 80%, with a slew derate of 1.0, as in the kit's Liberty. The input edge is a straight ramp whose 20% to 80% time is the table's input transition.

Each instance in a deck sees one input edge, the one that moves its output the way that instance measures. A run starts from the DC operating point, so no earlier edge is left in the cell.

The load index is the total capacitance of the output net. For a three-state output the external capacitor of each run is the index less the pin's own driver-off capacitance of that edge (`rise_capacitance` for rising outputs, `fall_capacitance` for falling), because OpenSTA adds the driver's own pin capacitance to the net. An index below the pin's own capacitance is refused. The extracted Z pin of ebufn_2 measures 5.22 fF rising and 4.77 fF falling, more than the kit's first index of 3.2537 fF, so `grids/sky130hd.toml` raises the loads below the pin's capacitance to it (written by `imzed grid --kit sky130hd --corner tt`).

Pin capacitance is the charge drawn from an ideal source that ramps the pin over the full swing, integrated until the node settles, for each edge. A three-state output is measured with the driver off, and the largest value over the data-input states is written as `rise_capacitance` and `fall_capacitance`.

A switched-off driver loads a shared net through the stack node that its data input turns on, so its charge depends on that input, and most of it can come late in the swing. Each three-state output therefore also gets `rise_capacitance_range` and `fall_capacitance_range`. The range runs from the least value over the data-input states, where each state counts both its full-swing charge and its charge up to the output's delay threshold (both divided by the voltage moved), to the written largest value. OpenSTA's min analysis sums the least values of every pin on a net and its max analysis the largest, and the SDF writer does the same, so the early part of a path through a bus sees the lightest load that the other drivers can present and the late part the heaviest. The min analysis also adds the driving pin's own least value, although its table was measured with the external load less the largest. The min analysis therefore reads the driver's own table below the load of the run that made it, by at most the width of the range, which makes the early value smaller, on the safe side for a hold check.

An enable arc starts with the output held at the other rail by an ideal switch that opens 100 ps before the enable edge.

A disable arc starts with the output driven to a rail through the enabled cell, beside the table's load and a pull resistor to the other rail: a pull-up for 0 to Z, which is the `cell_rise` table, and a pull-down for 1 to Z, the `cell_fall` table. The enable then ramps off. The delay runs from the enable's 50% crossing to the output moving 10% of VDD from its level just before the edge, so it includes the resistor and load's own decay. The resistor is chosen for each cell and corner from a DC operating point, as the smallest value of the 1, 2, 5 series that keeps the enabled output within 10% of VDD of its rail at both levels. A run whose output sits further than that from its rail before the edge is refused. Disable arcs carry delay tables only, with zero scalar transitions as the kit writes them, because OpenSTA warns on a disable arc without transition tables. `doc/disable_convention.rst` compares the convention with the kit's tables.

## Grids

Each table starts on the kit's own index values for its arc, with the loads below the three-state pin's own capacitance raised to it (`imzed grid --kit KIT --corner CORNER --cell CELL`, which replaces only the tables of the cells and corners named). `imzed refine --kit KIT --corner CORNER` then measures every interval at its geometric midpoint, in each axis and in both, and adds the midpoint to the index where bilinear interpolation misses the direct run by more than 5% or 2 ps, whichever is larger. Arcs that share one table of the file (the `when` arcs of an input with their default arc, both senses of a non-unate input) are judged together, and the midpoints that any of them needs are added. It stops after six passes, a count, and each table keeps its count in the file as `passes`. A table refined to the end is not refined again, and one that still misses goes on from its last pass until it has had six. Every pass is written to the file as it ends, so a refinement that is cut short goes on from its last pass. Tables finished before the count was kept, when the limit was three passes, are counted as three. The refinement runs one deck per table and output edge, so that the tables of one cell run side by side.

A table can pass refinement and still miss the unseen-point check, because the check's points lie at one half and three quarters of each interval on a linear scale, where refinement never tests. `imzed refine --kit KIT --corner CORNER --unseen REPORT` then adds the geometric midpoint of the interval that holds the worst missed point, in each axis where that point lies off the grid, and refines the table again from its last pass. `imzed characterise` afterwards runs the unseen-point check on the new grid, whose unseen points are new.

`imzed refine --kit KIT --corner CORNER --judge` measures the geometric midpoints of the finished tables again, without changing their grids, and records the worst of them in the file as `worst`, as a share of the bound of 5% or 2 ps.

The tables below had missed refinement or an unseen point before the limit was raised to six passes. Their final grids come from `imzed refine --kit ihp-sg13g2 --corner CORNER --cell ebufn_2` at fast, typ and slow and `imzed refine --kit sky130hd --corner ss --cell CELL`, with `--unseen` on the sg13g2 fast and typ disable tables, on the ss disable tables of ebufn_2 and einvp_1, and on einvn_8's ss A to Z and enable tables, which missed the unseen-point check by 1.17 and 1.05 of the bound on their first characterisation. The last column comes from `--judge` on the same grids, whose decks were served from the cache of the refinement's last pass. Passes count every pass a table has had. The sg13g2 fast disable table had been finished before the count was kept and is counted from three.

| kit | corner | cell | table | passes | values added | grid | worst midpoint |
|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | fast | sg13g2_ebufn_2 | TE_B three_state_enable | 6 | 8 | 16 x 18 | 0.90 of its bound, cell_rise -1.795 ps at 0.759 ns, 8.92 fF |
| ihp-sg13g2 | fast | sg13g2_ebufn_2 | TE_B three_state_disable | 4 | 1 | 8 x 9 | 0.82, cell_fall -1.636 ps at 1.780 ns, 22.98 fF |
| ihp-sg13g2 | typ | sg13g2_ebufn_2 | TE_B three_state_enable | 5 | 5 | 13 x 16 | 0.98, cell_rise -2.247 ps at 2.507 ns, 15.20 fF |
| ihp-sg13g2 | typ | sg13g2_ebufn_2 | TE_B three_state_disable | 5 | 2 | 11 x 12 | 0.84, cell_fall -1.678 ps at 0.459 ns, 10.13 fF |
| ihp-sg13g2 | slow | sg13g2_ebufn_2 | TE_B three_state_enable | 5 | 1 | 10 x 12 | 0.98, cell_rise -10.765 ps at 2.507 ns, 13.07 fF |
| ihp-sg13g2 | slow | sg13g2_ebufn_2 | TE_B three_state_disable | 4 | 0 | 8 x 11 | 0.92, cell_fall +2.517 ps at 0.130 ns, 5.80 fF |
| sky130hd | ss | ebufn_2 | TE_B three_state_disable | 4 | 2 | 10 x 10 | 0.93, cell_fall +1.881 ps at 0.375 ns, 5.50 fF |
| sky130hd | ss | einvn_8 | A combinational | 4 | 5 | 12 x 11 | 0.78, cell_fall -2.296 ps at 2.299 ns, 19.20 fF |
| sky130hd | ss | einvn_8 | TE_B three_state_enable | 3 | 1 | 10 x 7 | 1.00 (within), cell_rise -85.185 ps at 3.859 ns, 149.4 fF |
| sky130hd | ss | einvn_8 | TE_B three_state_disable | 3 | 4 | 12 x 10 | 0.87, cell_fall -1.748 ps at 1.370 ns, 111.7 fF |
| sky130hd | ss | einvp_1 | TE three_state_enable | 4 | 0 | 11 x 10 | 0.91, cell_fall -37.224 ps at 5 ns, 16.51 fF |
| sky130hd | ss | einvp_1 | TE three_state_disable | 4 | 2 | 9 x 9 | 0.75, cell_rise +3.037 ps at 0.375 ns, 3.10 fF |

Values added counts the index values added in this round, by refinement and by `--unseen` together. The sg13g2 slow disable table and the einvp_1 enable table passed on the first pass of this round, on the values that the last pass of the earlier round had added. The result is committed in `grids/sky130hd.toml` and `grids/ihp-sg13g2.toml`, and characterisation, CI included, measures on those grids without searching again. A table that still misses after six passes is marked so in the file, and `imzed characterise` leaves its arc out and lists it.

The reference cells and nand2_1 were added later, with `imzed grid --kit KIT --corner CORNER --cell CELL` and `imzed refine` on the kit's index values, at every corner of both kits. Every table passed within three passes. The worst midpoint of the last pass, as a share of the bound of 5% or 2 ps, was:

| kit | cell | table | ff or fast | tt or typ | ss or slow |
|---|---|---|---|---|---|
| sky130hd | inv_1 | A combinational | 3 passes, 11 x 12, 0.84 | 3, 10 x 10, 0.87 | 3, 10 x 11, 0.98 |
| sky130hd | buf_1 | A combinational | 2, 8 x 7, 0.78 | 1, 7 x 7, 0.76 | 2, 8 x 7, 0.81 |
| sky130hd | nand2_1 | A combinational | 2, 9 x 10, 0.99 | 2, 9 x 8, 0.83 | 3, 11 x 9, 0.96 |
| sky130hd | nand2_1 | B combinational | 3, 10 x 11, 0.94 | 2, 8 x 7, 0.93 | 2, 10 x 7, 0.98 |
| ihp-sg13g2 | sg13g2_inv_1 | A combinational | 3, 9 x 10, 0.73 | 3, 8 x 9, 0.98 | 3, 8 x 9, 0.94 |
| ihp-sg13g2 | sg13g2_buf_1 | A combinational | 2, 8 x 8, 0.70 | 2, 7 x 8, 0.83 | 2, 7 x 8, 0.82 |
| ihp-sg13g2 | sg13g2_nand2_1 | A combinational | 3, 9 x 10, 0.71 | 3, 8 x 9, 0.88 | 3, 8 x 9, 0.84 |
| ihp-sg13g2 | sg13g2_nand2_1 | B combinational | 3, 8 x 9, 0.68 | 3, 9 x 9, 0.64 | 3, 9 x 9, 0.73 |

## Own checks

`signoff` places the table index as the external capacitor, so on a three-state output it counts the pin's own capacitance twice and reads a correct table as too fast. Its delay and slew items on Z therefore stand on the pending list under `tool:` rows, and the own checks below stand in for them. `signoff` does not simulate disable arcs at all, so the own checks are their only judge.

| check | reference | bound |
|---|---|---|
| three-state output tables (data, enable and disable arcs) at unseen points | fresh ngspice runs at one half and three quarters of every interval on a linear scale, in each axis and in both | 5% or 2 ps, whichever is larger |
| every failing `signoff` arcs item on a three-state output (`python3 -m imzed.signoff_z`) | the written table read at the item's index plus the pin's own capacitance of that edge, against `signoff`'s own ngspice value | 5% or 2 ps |
| three-state pin capacitance, each edge (the largest end of its range) | a constant current of 20 uA charging the pin over the same swing | 10% |
| least end of each three-state pin's capacitance range, each edge | a second deck that ramps the pin as characterisation does, in every off state, with the crossing of the delay threshold timed on the pin's own node and the charge integrated up to it | 10% |
| one data and one enable point per edge | the hand-written deck `tests/cases/ebufn_2_direct.sp` | 3% |
| one disable point per edge | the hand-written deck `tests/cases/ebufn_2_disable.sp`, measured by ngspice's own `meas` | 3% |

The least end is not compared with the constant current, because the charge up to the delay threshold depends on the edge. The 20 uA current reaches the threshold later than the 100 ps ramp (490 ps against 83 ps on einvn_8 at sky130hd tt), and the stack node then takes more charge: 10.93 fF against the written 7.70 fF on einvn_8's falling edge, and 3.87 fF against 2.72 fF on sg13g2_ebufn_2's rising edge at fast. In hand-written decks at sky130hd tt, which are not in the repository, ideal ramps of 100 ps, 300 ps, 1 ns and 3 ns on einvn_8's falling edge at A=1 gave 7.93, 8.26, 9.27 and 11.25 fF. The written least value is the one of the 100 ps ramp, the lower one, which keeps a min analysis on the safe side for slower bus edges. `tests/test_capacitance_range.py` also checks einvp_1's least rising value at sky130hd tt in a hand-written deck, integrated by ngspice's `meas` and by a trapezoid sum over the printed current (1.614 and 1.615 fF, against the written 1.591 fF).

The `signoff_z` check keeps the `tool:` rows honest. A table that is wrong on Z would fail `signoff` for a reason other than the doubled capacitance, and it would then fail this check too.

The unseen-point check runs one deck per cell, arc and output edge. Each deck measures only the points off the grid, as two sets of instances: every slew at the new loads, and the new slews at the grid loads. During a transient that one set does not measure, its inputs are held still. Every table of every arc on a three-state output of a written library must get its line. A table that the check could not plan or run, for example a disable arc whose pull-resistor run failed, gets a FAIL line with the reason.

`imzed characterise` runs the unseen-point check before it finishes. An arc whose table misses it is left out of the written library and listed in `build/reports/left_out.KIT.CORNER.txt` with its measured error, and every such item must have a row in `signoff/pending`. Each library is written to `build/unchecked/` first and moved into `build/lib/` only once every check of its cell has passed, the unseen-point check or, with `--unseen-from`, the committed verdict on that very file. A run first removes the libraries, measured results and reports that it will write again, so a library of an earlier run never stands beside this run's left-out report, and an interrupted or failed run leaves no library of a cell whose checks it had not finished. The linear points never coincide with the geometric midpoints that grid refinement tests, so the check does not repeat the refinement's own acceptance test.

## Accuracy

The figures below come from `signoff run` on both configurations and from the committed unseen-point reports in `reports/unseen/`, written by `imzed characterise --kit KIT --corner CORNER` and copied by `make samples`. They were measured again on commit 93fbf04, when inv_1, buf_1 and nand2_1 joined the release, on the libraries of `imzed characterise --kit sky130hd --corner ff --corner tt --corner ss` and `imzed characterise --kit ihp-sg13g2 --corner fast --corner typ --corner slow`. The tables of the cells that were there before did not change: every library of theirs was rebuilt byte for byte.

| kit | corner | kit median error (`signoff` reference) | bound |
|---|---|---|---|
| sky130hd | tt | 8.80% over 4416 entries (`kit_median_error_tt_extracted_pct`) | 10% |
| ihp-sg13g2 | fast | 4.56% over 4326 entries (`kit_median_error_fast_plain_pct`) | 25% |
| ihp-sg13g2 | typ | 4.16% over 3816 entries (`kit_median_error_typ_plain_pct`) | 25% |
| ihp-sg13g2 | slow | 3.04% over 3734 entries (`kit_median_error_slow_plain_pct`) | 25% |
| sky130hd | ff | 16.61% over 6572 entries, corner left out | 10% |
| sky130hd | ss | 19.06% over 5960 entries, corner left out | 10% |

The new cells moved the medians from 8.68% at sky130hd tt and from 5.06%, 4.56% and 3.19% at the SG13G2 corners. At sky130hd tt inv_1's kit tables lie furthest from the measurement, at 0.80 kit over measured on cell_rise and 0.77 on rise_transition (section Audit), and the median still holds within its bound.

| kit | corner | cell | three-state tables | worst point, against its bound of 5% or 2 ps |
|---|---|---|---|---|
| ihp-sg13g2 | fast | sg13g2_ebufn_2 | 10 | -4.59%, -1.814 ps (0.91 of its bound) on TE_B/three_state_enable cell_rise |
| ihp-sg13g2 | typ | sg13g2_ebufn_2 | 10 | -4.56%, -2.682 ps (0.91 of its bound) on TE_B/three_state_enable cell_rise |
| ihp-sg13g2 | slow | sg13g2_ebufn_2 | 10 | +4.60%, +2.467 ps (0.92 of its bound) on TE_B/three_state_disable cell_fall |
| sky130hd | tt | ebufn_2 | 10 | -4.23%, -14.158 ps (0.85 of its bound) on TE_B/three_state_enable cell_rise |
| sky130hd | tt | einvp_1 | 10 | -4.36%, -5.042 ps (0.87 of its bound) on TE/three_state_enable cell_fall |
| sky130hd | tt | einvn_8 | 10 | +3.89%, +1.957 ps (0.78 of its bound) on TE_B/three_state_disable cell_fall |
| sky130hd | ff, left out | ebufn_2 | 10 | -4.74%, -6.792 ps (0.95 of its bound) on A/combinational cell_rise |
| sky130hd | ff, left out | einvp_1 | 10 | -4.35%, -13.044 ps (0.87 of its bound) on TE/three_state_enable cell_fall |
| sky130hd | ff, left out | einvn_8 | 10 | -3.98%, -1.598 ps (0.80 of its bound) on A/combinational cell_fall |
| sky130hd | ss, left out | ebufn_2 | 10 | -4.78%, -38.148 ps (0.96 of its bound) on A/combinational cell_rise |
| sky130hd | ss, left out | einvp_1 | 10 | +4.65%, +3.875 ps (0.93 of its bound) on A/combinational rise_transition |
| sky130hd | ss, left out | einvn_8 | 10 | -4.60%, -85.819 ps (0.92 of its bound) on TE_B/three_state_enable cell_rise |

Three-state arcs are written at sky130hd tt and at the SG13G2 fast, typ and slow corners. Every arc that misses a bound is left out of its library and stands in `signoff/pending` with its measured error. No written corner has such an arc now. The `signoff` arcs items of inv_1, buf_1 and nand2_1 all pass at every written corner.

The sky130hd ff and ss corners miss the kit median, so their libraries are left out and both corners stand in `signoff/pending`. Both figures come from `signoff run --only reference` on a copy of `signoff/sky130hd.toml` whose three corners name the libraries of `imzed characterise --kit sky130hd --corner ff --corner tt --corner ss`, all seven cells; the same run gave 8.80% at tt, as `signoff run signoff/sky130hd.toml` does on the committed tt libraries. At ff inv_1 is furthest from the kit at 23.9%, and at ss einvn_8 at 31.3%. At both corners all 30 three-state tables pass the unseen-point check, so the tables agree with ngspice and disagree with the kit's.

The cause is the device models. The kit's ff and ss tables spread from tt further than the models that Imzed and `signoff` simulate with (`libs.tech/combined`), and about as far as the older `libs.tech/ngspice` set. The audit shows it on the reference cells at every corner (section Audit): relative to tt, their kit tables at ff are 10.7% faster than the measurement on cell_rise and 10.4% on rise_transition, and at ss 10.6% to 21.6% slower on all four tables. `python3 -m imzed.audit.spread --kit sky130hd` shows the same on the kit's own plain netlists of inv_1 and buf_1 at three points of the kit's table per corner, against both model sets: relative to tt, the kit's ff tables are 5% to 16% faster than the combined models make them and its ss tables 3% to 21% slower, while on the older set the same ratios lie within 0.97 to 1.05 at ff and 0.88 to 1.07 at ss. The older set is no cure, because it already differs from the kit by up to 27% at tt. `doc/kit_corners.rst` gives the comparison, and `reports/kit_corner_spread.sky130hd.md` is the generated report.

## Audit

`imzed audit --kit KIT --corner CORNER` compares the kit's shipped tables with Imzed's measurement and suggests what to do about each difference. It reads the kit's Liberty, the written libraries, the measured results of `imzed characterise` (`build/results/`), the left-out report and the reference entries of `signoff`. It writes one row per cell, arc, corner and table to `build/reports/findings.KIT.CORNER.csv` and `.md`, and the counts, the corners and the rows with an action to `reports/findings.KIT.md`.

Besides the options of section Commands, `imzed audit` takes these, each relative to the current folder:

| option | meaning |
|---|---|
| `--libs DIR` | folder of the written libraries (default: `OUT/lib`) |
| `--signoff DIR` | folder of `signoff`'s reports, whose `NAME/report.json` gives the reference median (default: `build/signoff`) |
| `--scratch DIR` | folder of the capacitance runs and their cache (default: `OUT`) |
| `--summary DIR` | folder of the short findings `findings.KIT.md` (default: `reports`, the committed ones when run from the repository root) |

The audit covers every corner that is characterised, whether its libraries are written or left out. A corner is left out when its `[[corner]]` in `signoff/KIT.toml` names no `lib`, and its reason is the reason of its row `NAME:liberty:CORNER/present` in `signoff/pending`; a left-out corner without exactly one such row is an error. Every row of a left-out corner says "not in library: corner left out" with that reason (in the CSV; the Markdown gives the reason once, under Corners), and still gives the shipped value, the measured value and the error, which come from the measured results alone. A cell at a left-out corner without measured results is an error, not a skipped cell.

Each row compares the two tables at every kit grid point that lies inside the measured table's index range. The measured table is interpolated bilinearly and never extrapolated. The error is (kit − measured) / |measured|, so a positive error means that the kit's table is slower than the measurement. A row gives both values at the kit's middle grid point, the median and the worst error (largest magnitude, sign kept) and the number of entries compared. An arc that was measured but left out of its library keeps a row marked "not in library" with its reason and its measured error, and an arc that only one of the kit and Imzed has gets a row of its own.

On a three-state output the load index is the net's total capacitance, and that counts the driver's own Z pin, which the two libraries give differently (sky130hd tt: ebufn_2 2.754 fF in the kit against 5.223 fF rising and 4.766 fF falling written). A timing run of one net adds the pin capacitance of the library in use to the same wire and fanout, so it reads the two libraries at different indices. Every table of a three-state output, data, enable and disable alike, is therefore compared twice:

| columns | comparison | what it shows |
|---|---|---|
| Median, Median \|error\|, Worst, Entries | same index: both tables at the kit's grid point | the tables as written, which is what `signoff`'s kit median compares |
| Equal load median \|error\|, Equal load entries | equal external load: Imzed's table at the kit's load index less the kit's pin capacitance plus Imzed's, each of the table's output edge (rise for cell_rise and rise_transition, fall for cell_fall and fall_transition) | what a timing run of the same net sees |

A kit point whose shifted load leaves Imzed's load index is dropped, never extrapolated, and the Equal load entries column gives the count dropped. On a three-state output the actions re-characterise and disable convention differs are decided at equal external load, and so is the histogram; ordinary outputs are compared at the same index alone, since their own pin is not in their load, and their Equal load columns are empty. The entries CSV (`findings.KIT.CORNER.entries.csv`) holds every entry of both comparisons, with the index at which Imzed's table was read. The kit median under Corners stays at the same index, to be set beside `signoff`'s.

Worked example, ebufn_2 A to Z cell_rise at sky130hd tt, at the kit's grid point 0.122474 ns and 10.6732 fF, where the kit gives 0.19761 ns. At the same index Imzed's table reads 0.16707 ns, an error of +18.3%. The external load there is 10.6732 − 2.754 = 7.919 fF; Imzed's index of the same external load is 7.919 + 5.223 = 13.142 fF, where its table reads 0.18721 ns, an error of +5.6%. `tests/test_equal_load.py` works this entry out by hand from both Liberty files and checks that the shift of the wrong sign or with the falling capacitance reads another value.

| action | rule |
|---|---|
| missing disable arc | the kit has a three_state pin without a three_state_disable arc |
| missing arc | the cell's function has an arc that the kit lacks |
| sense or when mismatch | a kit arc's timing_sense or when disagrees with Imzed's arc of the same pins and type |
| capacitance measured with the driver on | the kit's three-state pin capacitance lies nearer the driver-on figure than the driver-off figure of the characterised netlist |
| capacitance from a netlist without junctions or wiring | the kit's three-state pin capacitance lies nearer a plain driver-off figure, with or without junctions, than the extracted one |
| re-characterise | the median \|error\| of the table is above 10% (extracted netlists) or 25% (plain netlists), at equal external load on a three-state output |
| disable convention differs | the median ratio of shipped to measured disable delay lies outside 1/1.5 to 1.5, at equal external load |
| kit corner unlike the device models | at a corner other than the typical one, the reference cells' median kit/measured ratio of the row's table differs from their ratio at the typical corner by more than 10%, in the direction of the row's median error |
| none | none of the above |

The action kit corner unlike the device models weighs each corner against the typical one (tt, typ) on the kit's inverter and buffer, which are characterised like every other cell. For each of the four timing tables it takes the median of kit over measured over every entry of both reference cells at the corner and at the typical corner, and their quotient less one is the table's shift. An entry where either value is zero or below (a delay at a slow edge and a small load, where the output crosses half the swing before the input does) has no meaningful ratio and is counted and left out. A row at the corner gets the action when its table's shift exceeds 10% in either direction and its own median error points the same way. Its evidence gives both cells' ratios at the corner and at the typical corner. The typical corner is the reference, so the action is never raised there; the kit's inv_1 already sits at 0.80 on cell_rise at tt and would otherwise flag half of the tt rows. A corner without measured results of both reference cells, or of the typical corner, is not judged, and the audit says so in its output and its reports. The shift applies to the rows of every cell, so a data, enable or disable row of a three-state cell is flagged when the inverter and buffer show its corner spreading from the typical one further than the device models do.

The capacitance evidence is measured for each three-state pin and corner in ngspice (`python3 -m imzed.audit.capacitance`). The driver-off figure is a small-signal AC analysis at 1 MHz with the output disabled, at 21 bias points over the whole swing, averaged over the swing for each data-input state, and the largest state is kept. It is taken on three netlists: the extracted one, the kit's plain netlist, and the plain netlist with the junction capacitance of every transistor set to zero by `altermod` (the sky130 netlist has no source and drain geometry, so zeroing `as` and `ad` would change nothing). The driver-on figure is the charge that an ideal 1 ns ramp on the enabled output draws, over VDD, with the largest magnitude over the states and both edges. A second simulation checks the driver-on figure of ebufn_2 at tt: the DC current of the enabled driver, swept over the swing and integrated over the ramp, gives 153.0 fF against 157.3 fF at A=0 rising (-2.70%, bound 5%), because the sweep leaves out the 3 to 4 fF of the pin's own capacitance. At A=1, where the figure is about 50 fF, the same few fF make -6.7%, and that entry is printed but not judged (`tests/test_driver_on_second.py`). The AC figure also checks the written pin capacitance by a second method. The written rise value must lie within −2% and +20% of it and the fall value within −20% and +2%, which catches a factor of 2 and, on the six written pins so far, a swapped pair.

The figures below, in fF, come from `python3 -m imzed.audit.capacitance --kit KIT --corner CORNER --libs lib` on commit 85cf063. Only sky130hd tt and the SG13G2 corners have written libraries. The sky130 kit gives one capacitance per pin, SG13G2 a rise and a fall value as well.

| kit | corner | cell | extracted | plain | plain without junctions | driver on | written rise / fall | kit | kit value nearest |
|---|---|---|---|---|---|---|---|---|---|
| sky130hd | tt | ebufn_2 | 5.117 | 3.102 | 2.056 | 157.3 | 5.223 / 4.766 | 2.754 | plain |
| sky130hd | tt | einvp_1 | 2.816 | 1.566 | 1.031 | 78.41 | 2.879 / 2.704 | 1.926 | plain |
| sky130hd | tt | einvn_8 | 17.81 | 12.41 | 8.223 | 622.5 | 18.3 / 16.72 | 9.548 | plain without junctions |
| sky130hd | ff | ebufn_2 | 4.847 | 2.995 | 2.076 | 236.5 | - | 2.843 | plain |
| sky130hd | ff | einvp_1 | 2.66 | 1.513 | 1.041 | 117.9 | - | 1.892 | plain |
| sky130hd | ff | einvn_8 | 16.92 | 11.97 | 8.305 | 938.6 | - | 9.567 | plain without junctions |
| sky130hd | ss | ebufn_2 | 5.393 | 3.196 | 2.025 | 96.53 | - | 2.605 | plain without junctions |
| sky130hd | ss | einvp_1 | 2.967 | 1.611 | 1.016 | 48.14 | - | 1.954 | plain |
| sky130hd | ss | einvn_8 | 18.68 | 12.8 | 8.106 | 380 | - | 9.492 | plain without junctions |
| ihp-sg13g2 | fast | sg13g2_ebufn_2 | no layout | 5.617 | 4.26 | 294.8 | 5.807 / 5.341 | 4.942 / 7.456 (capacitance 6.199) | plain |
| ihp-sg13g2 | typ | sg13g2_ebufn_2 | no layout | 5.561 | 4.033 | 207.1 | 5.843 / 5.222 | 4.499 / 7.404 (capacitance 5.951) | plain |
| ihp-sg13g2 | slow | sg13g2_ebufn_2 | no layout | 5.643 | 3.862 | 127.2 | 5.706 / 5.227 | 3.865 / 7.383 (capacitance 5.624) | plain |

On every sky130 pin the kit's value lies at about half the extracted driver-off figure and nearest a plain-netlist figure, so the audit suggests that the kit's capacitance came from a netlist without wiring. No kit value is near the driver-on figure. On SG13G2 the kit's capacitance is nearest the plain netlist that Imzed characterises, but its fall value is 1.5 to 1.9 times its rise value, where the written fall value is 8% to 11% below the written rise value.

The audit prints a text histogram of the signed error per kit, corner and arc class (data, enable, disable, capacitance), writes the same as `build/reports/histogram.KIT.CORNER.png`, whose title marks a left-out corner, and puts the text histograms into `reports/findings.KIT.md`. Two figures are checked by a second method in the tests: the median of one arc against a hand calculation on three entries, and the histogram's bins against the CSV. The reference cells' pooled ratio is checked against a hand calculation on six entries (`tests/test_unlike_corner.py`).

Each corner gets a kit median error. Where `signoff` judges the corner, the audit recomputes `signoff`'s reference median from its entries and fails if it differs from `report.json`, and gives its own median beside it. Where the corner is left out, `signoff` gives no figure, and the audit's own median stands alone, marked so. The own median is taken over the data and enable delay and slew tables at the kit's grid points, of the arcs in the library at a written corner and of every measured arc at a left-out corner, so it differs from `signoff`'s, which is taken at the written grid points and relative to the kit.

`python3 -m imzed audit --kit sky130hd --corner ff --corner tt --corner ss --libs build/lib` and `python3 -m imzed audit --kit ihp-sg13g2 --corner fast --corner typ --corner slow --libs build/lib` on commit bc79a43, on the results of `imzed characterise` of every cell at every corner with the committed unseen-point verdicts (`--unseen-from reports/unseen`), wrote the committed `reports/findings.sky130hd.md` and `reports/findings.ihp-sg13g2.md` and gave these figures. Rows at sky130hd ff and ss are "not in library". The counts before the comparison at equal external load, taken from the same run's same-index errors, are in parentheses where they differ.

| kit | corner | libraries | rows | missing arc | capacitance from a netlist without junctions or wiring | re-characterise | disable convention differs | kit corner unlike the device models | none |
|---|---|---|---|---|---|---|---|---|---|
| sky130hd | ff | left out | 84 | 16 | 6 | 56 (53) | 5 (6) | 31 | 16 |
| sky130hd | tt | written | 84 | 16 | 6 | 29 (33) | 6 | 0 (typical corner, never raised) | 38 |
| sky130hd | ss | left out | 84 | 16 | 6 | 58 (60) | 5 (6) | 61 | 6 |
| ihp-sg13g2 | fast | written | 54 | 0 | 0 | 3 | 2 | 0 | 51 |
| ihp-sg13g2 | typ | written | 54 | 0 | 0 | 3 | 2 | 0 (typical corner, never raised) | 51 |
| ihp-sg13g2 | slow | written | 54 | 0 | 0 | 3 | 2 | 0 | 51 |

No row raised missing disable arc, sense or when mismatch, or capacitance measured with the driver on. A row can carry several actions. The 16 missing arcs are the four `when` arcs of mux2i_1's A0 and A1, four tables each, which the kit folds into one arc per pin.

At equal external load five sky130hd tt rows of ebufn_2 drop below the 10% bound (A to Z cell_rise 15.76% at the same index against 6.65% at equal load, rise_transition 22.02% against 7.66%, and the enable arc's cell_rise, rise_transition and fall_transition), and einvp_1's enable rise_transition rises above it (8.53% against 10.09%). einvn_8's seven re-characterise rows stay above it. At ff and ss the enable cell_fall tables of all three drivers at ff, and einvp_1's A and enable rise_transition at ss, change the same way, and einvn_8's disable cell_rise keeps re-characterise but its shipped over measured ratio comes inside 1/1.5 to 1.5, so disable convention differs no longer holds there. On SG13G2 no action changes.

| kit | corner | `signoff`'s kit median error | the audit's own median \|error\| |
|---|---|---|---|
| sky130hd | ff, left out | none | 14.35% over 3192 kit grid points |
| sky130hd | tt | 8.80% over 4416 entries | 7.56% over 3192 kit grid points |
| sky130hd | ss, left out | none | 20.18% over 3192 kit grid points |
| ihp-sg13g2 | fast | 4.56% over 4326 entries | 3.15% over 2324 kit grid points |
| ihp-sg13g2 | typ | 4.16% over 3816 entries | 3.20% over 2296 kit grid points |
| ihp-sg13g2 | slow | 3.04% over 3734 entries | 2.45% over 2296 kit grid points |

On sky130hdll the audit weighs Imzed's enable and disable tables against the kit's split arcs of the same output edge (cell_rise and rise_transition against the `_rise` arc, cell_fall and fall_transition against `_fall`), counts a split pair as the arc for the missing-arc and sense rules, and stops on a written library whose slew derate or thresholds differ from the kit's. The kit ships no SPICE netlist, so its plain driver-off capacitance is taken on the CDL, each transistor rewritten as a device of the same W and L. The hdll release has no inverter or buffer, so the action kit corner unlike the device models is not judged there, and the reports say so. `python3 -m imzed audit --kit sky130hdll --corner ff_100C_1v95 --corner tt_025C_1v80 --corner ss_n40C_1v44 --libs build/lib` gives, in `reports/findings.sky130hdll.md`:

| corner | libraries | rows | capacitance from a netlist without junctions or wiring | re-characterise | disable convention differs | none | `signoff`'s kit median | the audit's own median |
|---|---|---|---|---|---|---|---|---|
| ff_100C_1v95 | left out | 12 | 2 | 4 (5) | 2 | 6 | none | 9.20% over 280 kit grid points |
| tt_025C_1v80 | left out | 12 | 2 | 3 (7) | 2 | 7 | none | 10.86% over 280 kit grid points |
| ss_n40C_1v44 | written | 12 | 2 | 5 | 2 | 5 | 9.92% over 360 entries | 9.41% over 280 kit grid points |

The counts in parentheses are the same run's at the same index. At equal external load ebufn_2's A and enable rise_transition rows drop below the bound at ff_100C_1v95, and at tt_025C_1v80 its A and enable cell_rise and rise_transition and its enable fall_transition as well. The A to Z cell_fall rises above it at tt_025C_1v80 (7.56% at the same index against 12.39%) and at ss_n40C_1v44 (7.15% against 10.24%), where A to Z cell_rise drops below it (10.15% against 6.34%), and the enable cell_fall rises above it at ff_100C_1v95 (5.61% against 13.82%).

The reference cells' kit over measured ratios, each at its corner and at the typical corner, and the pooled shift:

| kit | corner | table | inv_1 | buf_1 | shift against the typical corner |
|---|---|---|---|---|---|
| sky130hd | ff | cell_rise | 0.759 (0.799 at tt) | 0.763 (0.895 at tt) | -10.7% |
| sky130hd | ff | cell_fall | 0.964 (1.043) | 0.886 (0.913) | -6.4% |
| sky130hd | ff | rise_transition | 0.678 (0.771) | 0.773 (0.862) | -10.4% |
| sky130hd | ff | fall_transition | 1.000 (1.011) | 0.937 (0.985) | -2.9% |
| sky130hd | ss | cell_rise | 0.843 (0.799) | 1.073 (0.895) | +10.6% |
| sky130hd | ss | cell_fall | 1.271 (1.043) | 1.073 (0.913) | +21.6% |
| sky130hd | ss | rise_transition | 0.848 (0.771) | 0.986 (0.862) | +14.4% |
| sky130hd | ss | fall_transition | 1.195 (1.011) | 1.224 (0.985) | +20.2% |
| ihp-sg13g2 | fast | cell_rise | 1.033 (1.033 at typ) | 1.014 (1.012 at typ) | +0.0% |
| ihp-sg13g2 | fast | cell_fall | 1.042 (1.048) | 1.013 (1.015) | -0.1% |
| ihp-sg13g2 | fast | rise_transition | 1.035 (1.039) | 1.016 (1.012) | +0.3% |
| ihp-sg13g2 | fast | fall_transition | 1.045 (1.048) | 1.020 (1.016) | +0.1% |
| ihp-sg13g2 | slow | cell_rise | 1.031 (1.033) | 1.016 (1.012) | +0.3% |
| ihp-sg13g2 | slow | cell_fall | 1.050 (1.048) | 1.017 (1.015) | +0.5% |
| ihp-sg13g2 | slow | rise_transition | 1.027 (1.039) | 1.010 (1.012) | -0.3% |
| ihp-sg13g2 | slow | fall_transition | 1.055 (1.048) | 1.011 (1.016) | -0.7% |

At sky130hd ff, 3 cell_rise and 5 cell_fall entries of the reference cells are left out of the ratio for a value of zero or below (none and 1 at tt). The SG13G2 kit's corners move with the device models on this machine within 0.7%, so no SG13G2 row gets the action. The sky130 kit's ss corner is slower than the device models make it on every table, by 10.6% to 21.6% beyond its offset at tt, and its ff corner faster on cell_rise and rise_transition by 10.7% and 10.4%. Those are the corners that miss the kit median.

| kit | corner | class | entries | median error | worst error |
|---|---|---|---|---|---|
| sky130hd | ff, left out | data | 2772 | -13.05% | -30716% |
| sky130hd | ff, left out | enable | 420 | +0.40% | -319.4% |
| sky130hd | ff, left out | disable | 210 | -76.19% | +474.2% |
| sky130hd | ff, left out | capacitance | 6 | -39.39% | -45.32% |
| sky130hd | tt | data | 2772 | -3.40% | +1578% |
| sky130hd | tt | enable | 420 | +11.07% | +332075% |
| sky130hd | tt | disable | 210 | -72.00% | +2051% |
| sky130hd | tt | capacitance | 6 | -42.55% | -47.82% |
| sky130hd | ss, left out | data | 2772 | +13.75% | +6795% |
| sky130hd | ss, left out | enable | 420 | +30.18% | +16756% |
| sky130hd | ss, left out | disable | 210 | -78.58% | -1241% |
| sky130hd | ss, left out | capacitance | 6 | -46.02% | -52.57% |
| ihp-sg13g2 | fast | data | 2142 | +2.31% | +44.10% |
| ihp-sg13g2 | fast | enable | 182 | +3.64% | +229.8% |
| ihp-sg13g2 | fast | disable | 91 | -77.14% | +2021% |
| ihp-sg13g2 | fast | capacitance | 2 | +12.35% | +39.60% |
| ihp-sg13g2 | typ | data | 2128 | +2.40% | +23.51% |
| ihp-sg13g2 | typ | enable | 168 | +3.81% | +69.13% |
| ihp-sg13g2 | typ | disable | 84 | -79.63% | +606.4% |
| ihp-sg13g2 | typ | capacitance | 2 | +9.40% | +41.78% |
| ihp-sg13g2 | slow | data | 2128 | +1.82% | +24.57% |
| ihp-sg13g2 | slow | enable | 168 | +3.24% | +90.20% |
| ihp-sg13g2 | slow | disable | 84 | -89.67% | +323.5% |
| ihp-sg13g2 | slow | capacitance | 2 | +4.49% | +41.26% |

The worst errors are relative to delays near zero: at tt the enable worst is einvp_1's TE to Z cell_fall at slew 1.5 ns and 3.08 fF, where the kit gives 25.9 ps and ngspice 0.008 ps.

The kit's sg13g2_ebufn_2 enable cell_fall tables (Z to 0) are slower than the measurement by a median 35%, 46% and 58% at fast, typ and slow, while its enable cell_rise tables differ by a median of 3.8% to 4.2% and its enable transition tables by at most 3.4%. A timing run on the kit's library is therefore pessimistic on the Z to 0 delay alone. Its disable tables lie 77% to 95% below Imzed's, which the convention explains: Imzed's disable delay runs until the released output has moved 10% of VDD on its pull resistor (`doc/disable_convention.rst`).

### Yosys mapping

`python3 -m imzed.synth --kit KIT --corner CORNER --libs DIR` maps `synth/bus_mux.v`, three drivers on a shared bus and a 2:1 mux, onto the written libraries of one corner with `synth/map.tcl`. It merges the corner's libraries into one (`build/synth/KIT.CORNER.lib`), because ABC, given one file per cell, reads each on its own and stops with "Current library is not available"; the merge refuses libraries whose headers differ or whose templates of one name differ. Yosys reads the merged library with `read_liberty -lib`, turns the drivers into `$_TBUF_` cells with `tribuf`, and maps them onto ebufn_2 with the kit's `synth/tbuf_KIT.v`, since ABC skips three-state cells. `abc -liberty` then maps the rest onto the written combinational cells, with ABC's default script less `scorr` and `dretime`, which are sequential steps and warn on a network without latches. The run fails on any Yosys error or warning except the conflicting-driver warning on the bus, which it allows only when every driver is a three-state cell and prints on every run. The tests check that the netlist holds only written cells and simulate it against the RTL with Icarus Verilog over all 256 input vectors.

ABC needs a two-input gate among the cells. With the inverter, the buffer and mux2i_1 or sg13g2_a21oi_1 alone, its mapper stops on an assertion (`Nf_ManCutMatch`, no match for both phases of a node), which `tests/test_synth.py` keeps as a case; nand2_1 is in the release for that reason. `python3 -m imzed.synth` on the libraries of commit 93fbf04 gave these `stat` figures (area in the kit's units, µm²):

| kit | corner | cells | area |
|---|---|---|---|
| sky130hd | tt | 3 ebufn_2, 2 inv_1, 1 mux2i_1 | 51.30 |
| ihp-sg13g2 | fast, typ, slow | 3 sg13g2_ebufn_2, 2 sg13g2_inv_1, 3 sg13g2_nand2_1 | 87.09 |

The sky130hd ff and ss corners are not mapped, because their libraries are left out.

## SDF writer

`python3 -m imzed sdf write --kit KIT [--libs DIR] [--out build]` writes SDF 3.0 of the kit's bus design, three three-state drivers on one net into a gate (`designs/bus/bus.v` and `bus.sdc` on sky130hd: ebufn_2, einvp_1 and einvn_8 into mux2i_1; `designs/bus/bus_ihp-sg13g2.v` and its SDC: three sg13g2_ebufn_2 into sg13g2_a21oi_1), from the written per-cell libraries of each corner in `DIR/KIT/CORNER/CELL.lib` (by default the repository's `lib/` from any folder, as for `sdf slots` and `sdf readback`), to `OUT/sdf/KIT.bus.sdf`. In both designs the active-low enable TE_B of driver0 is decoded from port oe0 by the kit's inv_1 (instance en0), as on a real bus, so that every run sees one enable driven by a gate, whose rising and falling slews differ. Every value is computed by the writer itself, never asked of OpenSTA:

- the load of a net per output edge is the sum of every pin on it, each driver's own three-state pin included, plus the `set_load` of the net and of its port. A three-state pin counts the least value of its `rise_capacitance_range` or `fall_capacitance_range` in the min and early parts and the largest (`rise_capacitance`, `fall_capacitance`) in the others, and any other pin its `rise_capacitance` or `fall_capacitance`, as OpenSTA's min and max analyses do;
- the input slew of each stage comes from the stage before: the SDC's `set_input_transition` on a port, and on a net of several three-state drivers the least of its drivers' data and enable slews in the min part and the greatest in the typ and max parts. Disable arcs give no slew, because their transition is a zero placeholder;
- a data arc reads each output edge at the input edge that its `timing_sense` gives. A three-state arc reads both output edges at one input edge, because one enable edge drives both Z1 and Z0 and one disable edge both 0Z and 1Z. That edge is rising for a positive_unate arc and falling for a negative_unate one, so Z1 and Z0 of ebufn_2 are read at TE_B's falling slew and its 0Z and 1Z at TE_B's rising slew;
- each delay is the bilinear interpolation of the Liberty table at that slew and load, extrapolated linearly beyond the table as OpenSTA does;
- the min, typ and max values of each triple come from the corners of process ff (fast), tt (typ) and ss (slow); the min part takes the least slews, typ and max the greatest;
- a data path gets two delvals, and an enable pin's path six (01, 10, 0Z, Z1, 1Z, Z0): Z1 and Z0 from the three_state_enable arc, 0Z and 1Z from the three_state_disable arc, and 01 and 10 empty. An arc with `when` is written under `COND` with its `sdf_cond`, and the arc without one beside it under `CONDELSE`. A pin pair with arcs of both senses (mux2i_1's S) gives the least value of the senses in the min part and the greatest in the others;
- the header gives SDFVERSION "3.0", DESIGN, VOLTAGE, PROCESS and TEMPERATURE as triples of the corners used, and TIMESCALE 1ps with every value in ps, three decimals.

Beside this three-corner file the writer writes one file per written corner, `OUT/sdf/bus.KIT.CORNER.sdf`, because most sign-off flows read one SDF per corner and OpenSTA annotates only the first and last part of a triple. Each triple of it is (early::late) from that corner alone: early in OpenSTA's min analysis, with the least slews on the bus, and late in its max analysis, with the greatest. Enable pins keep their six delvals, and the header gives the corner's VOLTAGE, PROCESS and TEMPERATURE as (v::v). sky130hd gets bus.sky130hd.tt.sdf and SG13G2 one file each for fast, typ and slow.

A part whose corner is left out of the libraries and stands in `signoff/pending` stays empty, so sky130hd's three-corner triples are written `(:v:)`; the writer prints such parts as listed. A written corner whose folder lacks the library of a cell of the bus is bad input, and the writer names the cells and the folder in one line and writes nothing. Any other empty part, such as a slot that no arc gives, is printed as a failure and the writer exits 1 after writing the file. The project's reader then reads the written file and must give back every IOPATH and slot as written.

`python3 -m imzed sdf slots --kit KIT` compares every slot part of the three-corner file and of each per-corner file with OpenSTA's `report_dcalc` (`sta/dcalc.tcl`) on the libraries of that part's corner, with the same netlist and SDC. The check keeps its own map of parts to corners, from the process of the kit's corners and never from the writer: min with `report_dcalc -min` on the corner of process ff, typ with `-max` on the tt corner, max with `-max` on the ss corner; early with `-min` and late with `-max` on a per-corner file's own corner. It also checks the header's PROCESS, VOLTAGE and TEMPERATURE against that map, part by part, an empty part where the corner gives none. `python3 -m imzed sdf slots FILE --kit KIT [--corner CORNER]` checks one file, a per-corner one where `--corner` is given, and `--corner` without FILE checks that corner's file in `OUT/sdf`. FILE may stand before or after the options, as in `sdf readback` and `sdf check`. The bound is 0.5% or 0.1 ps, whichever is larger, and one line per slot part gives both values. OpenSTA's min analysis takes a disable arc's zero transition as the bus's least slew (on the committed sky130hd tt libraries, `report_dcalc -min` gives mux2i_1's A0 rising to Y falling 51.8 ps at slew 0, and 67.5 ps at 44.2 ps, the least rising slew of the drivers' data and enable arcs), so for the min part the check first runs `report_dcalc` once, takes the least data or enable slew of the bus's drivers from that report, sets it at the bus's load pin with `sta::set_annotated_slew`, and runs again; its output says so. The check goes both ways. Every slot of the file is compared with its `report_dcalc` arc, and every arc edge of every report must have its slot in the file. These fail:

- a slot without a `report_dcalc` arc, or an arc edge without an IOPATH or slot in the file;
- a wholly empty slot `()` where an arc exists, unless a pending row `imzed:sdf:empty:FILE/INSTANCE/FROM-TO/SLOT` lists it, and an empty part that no pending row explains;
- a value written for a part without a report, or for the typical part of a per-corner file;
- any INTERCONNECT, PORT, DEVICE, NETDELAY, PATHPULSE, INCREMENT, timing check, TIMINGENV or LABEL entry, which the writer never writes, a CELLTYPE unlike the netlist's cell, and a path written twice, the default arc as CONDELSE and as a plain IOPATH included;
- a triple not ordered min ≤ typ ≤ max, unless a pending row `imzed:sdf:unordered:FILE/INSTANCE/FROM-TO/SLOT` gives its measured reason;
- any OpenSTA warning.

FILE in a row's key is the kit for the three-corner file and KIT.CORNER for a per-corner one. No triple of the written files is unordered. The sg13g2_ebufn_2 1Z slots were, while the min part summed the largest capacitances: the 1 to Z disable delay falls as the enable ramp slows, and less at fast than at typ, so the fast part lay above the typical one. With the least capacitances the fast part of driver1's 1Z slot is 59.530 ps against 75.168 ps at typ.

`python3 -m imzed sdf readback --kit KIT` has OpenSTA read each written file and every arc of `report_dcalc` must show the file's first part in the min analysis and its last part in the max analysis, the Z slots included. `report_annotated_delay` must count every cell arc as annotated, and a header unlike the kit's corners, any entry that the writer never writes or any OpenSTA warning fails. The three-corner file is read into the linked design on the typical libraries. Each per-corner file is read with `read_sdf -scene CORNER` into a scene defined on that corner's libraries (`define_scene`), and OpenSTA stops with an error on a scene it does not know, which fails the run. The three-corner sky130hd file is not read back while ff and ss are left out, because OpenSTA annotates nothing from a `(:v:)` triple and says nothing (pending row `imzed:sdf:readback-sky130hd`); the command says so, and reads back bus.sky130hd.tt.sdf.

The early parts are well below the late parts on a bus. On sky130hd tt driver1's A to Z rising slot is (400.495::629.750) ps: the min analysis loads the bus with 23.79 fF (the least values of the three drivers, 2.19, 1.59 and 7.59 fF, pick's A0 at 2.43 fF and 10 fF of `set_load`) and the max analysis with 38.83 fF. Part of the drop is the driving pin's own least value (section Conventions). With only that pin at its largest value, the early data delays would be higher by 24.0% rising and 22.5% falling on einvn_8, 8.3% and 3.2% on ebufn_2 and 4.7% and 3.4% on einvp_1. The early part is then on the safe side for a hold check, and the path playback judges how far.

On the committed libraries (`python3 -m imzed sdf write`, `slots` and `readback` with `--kit KIT --libs lib`), with en0 on driver0's enable:

| file | IOPATHs | slots | slot parts checked | worst difference from `report_dcalc` | read-back |
|---|---|---|---|---|---|
| ihp-sg13g2.bus.sdf | 13 | 32 | 96, none failed | 0.001 ps (min), below 0.0005 ps (typ and max) | 16 of 16 cell arcs annotated with min and max |
| bus.ihp-sg13g2.fast.sdf | 13 | 32 | 64, none failed | 0.001 ps (early), below 0.0005 ps (late) | 16 of 16, into scene fast |
| bus.ihp-sg13g2.typ.sdf | 13 | 32 | 64, none failed | 0.001 ps (early), below 0.0005 ps (late) | 16 of 16, into scene typ |
| bus.ihp-sg13g2.slow.sdf | 13 | 32 | 64, none failed | below 0.0005 ps | 16 of 16, into scene slow |
| sky130hd.bus.sdf | 14 | 34 | 34 typ, none failed; 68 min and max parts empty and listed | +0.001 ps (typ) | not run (pending) |
| bus.sky130hd.tt.sdf | 14 | 34 | 68, none failed | 0.001 ps (early and late) | 18 of 18, into scene tt |

The same commands with the writer's former edge choice, which read a three-state arc's input edge as for a data arc, fail 6 SG13G2 slot parts on driver0's TE_B (Z0 typ 108.265 ps in the SDF against 104.977 ps in `report_dcalc`, 1Z max 214.015 ps against 211.598 ps) and 2 sky130hd ones (Z0 typ 206.841 ps against 195.387 ps, 1Z typ 247.804 ps against 238.553 ps).

Five planted faults of the writer, each a patch in `tests/faults/` run by `signoff run signoff/sg13g2.toml` as a `[[fault]]`, are caught by the slot check: the 0Z and Z0 slots swapped (`sdf_swap_0z_z0.patch`, 18 slot parts fail), TIMESCALE 1ns with the values in ps (`sdf_timescale_ns.patch`, all 96 fail), the typical value taken from the fast corner (`sdf_typical_from_fast.patch`, the 32 typ parts fail), the writer's map of corners to parts reversed (`sdf_corner_map_reversed.patch`: the header's PROCESS, VOLTAGE and TEMPERATURE and 64 min and max parts fail, and 32 unordered triples without a pending row), and a per-corner file whose early part comes from another corner (`sdf_early_from_another_corner.patch`, the 32 early parts of the typ and slow files fail). `tests/test_sdf_slots.py` holds the check's own rules on made-up reports: the map from the process whatever the order of the kit's corners, the header, unordered triples in both orders with and without their row, every kind of entry the writer does not write, the default arc written twice, an arc without its IOPATH, emptied Z slots, and early and late swapped. The files of `tests/cases/sdf/` named `sky130hd.bus.*.sdf` (IOPATH S Y deleted, a COND IOPATH of A0 deleted, einvp_1's Z1 and Z0 emptied) and `ihp-sg13g2.bus.interconnect.sdf` are edited copies of the written files, and each must fail. `tests/test_sdf_writer.py` works one slot out by hand (the load pin by pin, the table by bilinear interpolation), and holds the bound just inside and past it in both directions, the enable and disable arcs of ebufn_2 and einvp_1 at unequal rising and falling enable slews in both orders, unordered triples in both orders, a missing slow library that empties and fails the max parts alone, and a writer that lets a disable arc's zero slew onto the bus, which fails the min parts of the gate's bus input. `tests/cases/sdf/six_empty.sdf` holds a six-value list with empty 01 and 10 over an earlier entry, whose 01 and 10 the reader keeps.

## Path playback

`python3 -m imzed.paths --kit KIT [--corner CORNER] [--libs lib] [--out build]` plays the timed paths of the kit's bus design back in ngspice, at every corner whose libraries are written unless `--corner` names one. The paths are listed in `designs/bus/paths_KIT.toml`, so that every run judges the same ones: the data path through each driver's data input, the enable path through each driver's enable pin with the bus rising (Z1) and falling (Z0), driver0's from port oe0 through en0, and the paths through the gate's side inputs (mux2i_1's S; sg13g2_a21oi_1's B1 and A2), each to `y` rising and falling. That is 14 paths on sky130hd and 16 on SG13G2.

OpenSTA writes each path's deck with `write_path_spice` (`sta/path_deck.tcl`), one process per path, and `imzed.paths` completes it:

- OpenSTA 3.1.0 reads the line after each X card of a subcircuit file as the name of a subcircuit it must find, so it refuses the characterised netlists. It is given a stub of each cell's port list instead, and the deck then takes the characterised netlists and the corner's model lines in place of its two includes. The netlists are those that `imzed characterise` wrote to `OUT/extracted/CELL.spice` (extracted on sky130, copied from the kit on SG13G2), so Magic is not run again. A missing netlist fails the run and names the file. The device subcircuits come from the model library, so no wrapper is needed.
- The deck holds only the cells on the path. The other bus drivers are added, switched off, each data input on a source of its own. The bus's and the output's `set_load`, which the deck leaves out, are added as capacitors, with `.temp` of the corner.
- OpenSTA ties the side inputs from the first term of the function's difference, whatever the arc. The path list ties the gate's side inputs to the state of its slowest `when` arc, at which the default arc is measured, and the path driver's enable is set to its on level.
- OpenSTA 3.1.0 stops with a segmentation fault on any three-state arc, so it writes no enable path. Each enable path is played on the deck of the data path of the same driver and bus edge, with the data input held at the level that gives that edge, the enable edge on the enable pin from 200 ps, and the bus held at the other rail by a switch that opens 100 ps before it, as in characterisation (pending row `imzed:sdf:enable-path-decks`).
- An enable decoded from a port by a one-input gate, as en0 decodes driver0's, is played through that gate. The gate takes the place of the enable pin's source inside the driver's stage subcircuit, where that pin's node is local, with its own supply sources, and the port's edge from 200 ps drives its input. The port's ramp is the data input's ramp scaled by their `set_input_transition`. Any other source of an enable fails the run.

Each bus path, data or enable, is played twice in one deck. In the first run the data input of every switched-off driver is held at the level that would drive the rail the bus leaves, the state of the largest driver-off charge. The deck then changes those sources with `alter` and runs again, with the data inputs at the level of the rail the bus goes to (for a rising bus, 1 on a non-inverting driver and 0 on an inverting one), the state of the least charge. A path through a side input of the gate has no switched-off driver on its way and is played once. Each run is measured from the input's 50% crossing to `y`'s 50% crossing, and a bus path must also find the bus within 10% of VDD of the rail it leaves before the edge.

Every path is judged twice, each time to the specification's bound of 10%:

- The first run against the path's own stages added up in OpenSTA's max analysis, with the stage after the bus at the path driver's own output slew, set on the bus pin with `sta::set_annotated_slew`, because the deck sees that driver's edge alone (`sta/path_arrival.tcl`). The stages of driver0's enable paths start at port oe0 and include en0. OpenSTA's arrival takes the bus's worst slew over every driver instead and is printed beside it for information. On the sky130hd tt bus, d2 falling through einvn_8 to `y` falling arrives at 0.2874 ns in OpenSTA, because einvp_1 sets the bus's worst falling slew, where its own stages add up to 0.1884 ns and ngspice gives 0.1933 ns.
- Both runs against the per-corner SDF `OUT/sdf/bus.KIT.CORNER.sdf`, so you must write it first with `imzed sdf write` and the same `--libs` and `--out`. The early parts and the late parts are each added up along the IOPATH slots that the path takes: the driver's data pin to Z at the bus edge (01 or 10), or for an enable path its enable pin to Z in Z1 or Z0, with en0's A to Y on driver0's enable paths, then the receiver to `y` at y's edge, or for a side path the gate's side input to `y`. Where the gate's IOPATH stands under COND, the entry is chosen as `imzed sdf check --state` chooses it, at the levels that the completed deck ties on the gate's pins, and CONDELSE applies when no condition holds. The faster run must lie no more than 10% below the early sum, and the slower no more than 10% above the late sum. A run between the two is inside.

A path that misses either judgement, a deck that cannot be written or run, a missing or unreadable SDF, a missing IOPATH or slot, an empty part or a missing value fails the run. The report `OUT/reports/paths.KIT.txt` gives for every path the first run against its stage sum, and a `window` line with both runs and their data levels, both sums with each stage's slot and values, and both errors with their share of the bound. `--path NAME`, repeated for several, plays only the named paths.

On the committed libraries (`python3 -m imzed sdf write` and `python3 -m imzed.paths --kit KIT --libs lib`), every path passes both judgements:

| kit | corner | paths | first run against the stage sum | faster run above the early sum | slower run against the late sum |
|---|---|---|---|---|---|
| sky130hd | tt | 14 | +0.10% to +6.50%, 0.65 of the bound (oe1_z0) | +6.45% to +77.26% | -32.74% to +6.50%, 0.65 of the bound (oe1_z0) |
| ihp-sg13g2 | fast | 16 | -0.06% to +3.37% | +0.22% to +23.30% | -0.62% to +3.34% |
| ihp-sg13g2 | typ | 16 | -0.77% to +3.33% | +0.08% to +26.00% | -0.31% to +3.33% |
| ihp-sg13g2 | slow | 16 | -0.04% to +3.39% | 0.00% to +27.56% | 0.00% to +3.39% |

No run lies below its early sum. The early sums are low because the min analysis takes the least slew of every driver on the bus into the gate and the least capacitances (section SDF writer). On sky130hd tt d1_y_fall, through einvp_1, ngspice gives 0.8383 ns with the switched-off drivers' data at the rail the bus leaves (driver0/A=0, driver2/A=1) and 0.6131 ns at the rail it goes to, against an early sum of 0.4680 ns and a late sum of 0.8102 ns. When the min analysis summed the largest capacitances, that early sum was 0.7106 ns, so the faster run lay 13.72% below it (oe1_z1 13.02%), and the judgement failed.

`tests/test_paths.py` works the stage sums of two SG13G2 paths out by hand from the Liberty tables, d0_y_fall with the bus load pin by pin and the second stage at the driver's own slew, and oe0_z1 through en0 at the fall capacitance of TE_B, and the early and late sums of a sky130hd path from a small SDF. It holds both bounds just inside and past them on both sides, a run inside the window, the two runs in both orders, the COND choice from the tied levels and the fall to CONDELSE, the slot per bus edge and for an enable path, a missing SDF, IOPATH or part, the completed deck's additions for both bus edges and both data levels on an inverting and a non-inverting driver, an enable deck straight from a port and one through en0, enable sources that are not played, a missing or wrong netlist, a design without exactly one output, and garbled path lists. Two faults of `signoff/sky130hd.toml` write the per-corner SDF from the libraries that CI builds and play one path at tt: `paths_without_other_drivers` leaves the switched-off drivers out of the deck, and d0_y_fall then misses its stage sum by -38.42%; `sdf_early_load_from_largest` makes the writer's min analysis take the largest capacitance, and d1_y_fall then lies 13.72% below its early sum.

## SDF reader

`python3 -m imzed sdf check FILE [--liberty LIB ...] [--state INSTANCE/PIN=LEVEL ...]` reads an SDF 3.0 file and prints the value of every transition slot of every IOPATH and timing check, per instance. The grammar (`imzed/sdf/grammar.lark`, lark LALR) follows "SDF 3.0 file format: header, delay entries, timing checks and timing environment" and covers these entries:

| group | entries |
|---|---|
| header | SDFVERSION, DESIGN, DATE, VENDOR, PROGRAM, VERSION, DIVIDER, VOLTAGE, PROCESS, TEMPERATURE, TIMESCALE; every one but SDFVERSION and DIVIDER also given empty, as `(PROCESS)` |
| cells | CELL, CELLTYPE, INSTANCE with hierarchical paths, escaped names and the wildcard |
| delay | DELAY with ABSOLUTE and INCREMENT, IOPATH with edges, COND, CONDELSE, PATHPULSE, PATHPULSEPERCENT, RETAIN, INTERCONNECT, PORT, DEVICE, NETDELAY |
| timing checks | SETUP, HOLD, SETUPHOLD, RECOVERY, REMOVAL, RECREM, SKEW, BIDIRECTSKEW, WIDTH, PERIOD, NOCHANGE, with edges and COND |
| timing environment | TIMINGENV with PATHCONSTRAINT (with NAME), PERIODCONSTRAINT (with EXCEPTION), SUM, DIFF, SKEWCONSTRAINT, ARRIVAL, DEPARTURE, SLACK and WAVEFORM |
| labels | LABEL with ABSOLUTE and INCREMENT |

A delval list of 1, 2, 3, 6 or 12 values is mapped onto the slots 01, 10, 0Z, Z1, 1Z, Z0 and the six X transitions as the standard gives them. A list of 4 or 5 is the six-value form and a list of 7 to 11 the twelve-value form with their last delvals left out: the slots of a left-out delval stay as they were, as an empty `()` leaves them, and the check lists how many such lists the file holds. More than 12 are refused. An empty value `()` leaves the slot as it was. For an instance's input state the model takes the IOPATH under the COND that holds, else the CONDELSE entry, else the plain IOPATH. ABSOLUTE replaces a value and INCREMENT adds to it (to zero on a slot never annotated). TIMESCALE scales every value to ps, and 1 ns applies when it is absent. The command lists every slot whose INCREMENT sum is below zero, judging the plain entries, each COND and the CONDELSE entries of a path each on its own, whatever the state, which only chooses the value printed. It also lists every triple not ordered min ≤ typ ≤ max, and, given the cells' Liberty, every three-state slot that the file does not give. Its last line names each kind of finding with its count, and its exit status follows the table in section Commands. `tests/test_sdf_command.py` runs one case file per kind, each with the other kinds ruled out, and holds an INCREMENT sum of zero and of -0.001 ps and a triple of equal parts and one 0.001 ps out of order. Its three-state case, `tests/cases/sdf/opensta_kit_tt.sdf`, is the SDF that OpenSTA 3.1.0 writes for `designs/bus/bus.v` on the kit's tt Liberty: each enable path has two delvals, so its 12 three-state slots have none of their own. Garbled input stops with its line and column and annotates nothing. `tests/cases/sdf/` holds a case file for each entry and `tests/cases/sdf/garbled/` 52 kinds of damage. PORT, DEVICE, NETDELAY, PATHPULSE, PATHPULSEPERCENT, RETAIN, LABEL, BIDIRECTSKEW and every TIMINGENV entry are read, kept in the model and counted in the check's report, but not annotated; a test reads the same file with and without its TIMINGENV and LABEL entries and gets the same values. The report names every header entry given empty. An empty `(TIMESCALE)` leaves the standard's default of 1 ns, and the report says so on the TIMESCALE line, because it scales every value of the file.

The rows of the delval table for the X transitions come from the standard's table as quoted in another parser's source, because the reference document gives only the first six slots. They are not checked against the standard itself.

### Refusals read against the standard

Every refusal of the reader was read once against the standard's syntax. The standard's own text was not read here: the project's reference document gives the file format only in outline (the names of the header entries, the delay entries and the 2, 3, 6 and 12 delval forms, the timing checks and the timing environment's entries without their syntax). The syntax rules were taken from these other sources, and each row names its own:

- "IEEE Standard for Standard Delay Format (SDF) for the Electronic Design Process", whose productions are quoted in the comments of the SDF parser of the nvc simulator, read in a stored copy of its source (header, delval list, timing checks, TIMINGENV, LABEL, retain list);
- the same standard's sections on quoted strings and data values, read in a short excerpt of a stored public page;
- the formal syntax of SDF version 2.1 as published by the Free Model Foundry, read in a short excerpt;
- OpenSTA's SDF grammar in a stored copy of its source, and OpenSTA 3.1.0 as installed, run here on one-cell files for each case (the "OpenSTA" column).

| refusal | decision | rule and source | OpenSTA 3.1.0 |
|---|---|---|---|
| empty DESIGN, DATE, VENDOR, PROGRAM, VERSION, PROCESS | accepted, named in the report | the IEEE productions quoted require the string; OpenSTA's grammar reads an empty PROCESS and calls it illegal SDF written by another tool. Accepted because such an entry carries no value that is annotated | reads PROCESS; refuses the other five |
| empty VOLTAGE, TEMPERATURE | accepted, named in the report | as above: required by the productions quoted, read by OpenSTA | reads both |
| empty TIMESCALE | accepted, the default 1 ns applies and the report says so | the productions quoted require a number and a unit; absent, the standard's default is 1 ns | refuses |
| TIMESCALE with a number and no unit, or a unit and no number | refused | the productions quoted require both | refuses both |
| TIMESCALE unit in capitals, as `1NS` | refused | the productions quoted give the units in lower case | refuses |
| TIMESCALE unit s, ms or fs | refused | SDF 3.0 scales by us, ns or ps; the IEEE productions quoted also list s, ms and fs, which belong to that later form of the standard and not to a file that says version 3.0 | refuses: "TIMESCALE units not us, ns, or ps" |
| empty SDFVERSION, and any version but 1.0, 2.0, 2.1 and 3.0 | refused | the version decides the rules. "4.0" stays refused because this reader applies the 3.0 rules, and the rules of 4.0 were not read here | reads "4.0" without a word |
| empty DIVIDER, empty CELLTYPE | refused | both productions require their content | not tried |
| header entries out of order, twice, or after the first CELL | refused | the header is one sequence of optional entries in a fixed order | reads any order; its grammar's comment says the order is fixed by the standard |
| TIMINGENV | accepted, read and not annotated | te_spec and its nine entries, from the IEEE productions quoted | refuses the file |
| LABEL, BIDIRECTSKEW | accepted, read and not annotated | lbl_spec and bidirectskew_timing_check, from the IEEE productions quoted; whether the 3.0 text of the standard holds them was not read | refuses the file |
| 4, 5 and 7 to 11 delvals | accepted, the left-out delvals leave their slots as they were | delval_list allows 4 to 6 and 7 to 12 delvals, the last two and five optional; what a left-out delval means was not read, and it is taken as an empty `()` | annotates by position, the rest as the Liberty gives |
| 13 or more delvals, a RETAIN of 4 or more | refused | delval_list stops at 12, retval_list at 3 | reads 13 by position without a word |
| a negative value in SETUP, HOLD, RECOVERY, REMOVAL, WIDTH, PERIOD, PATHPULSE, the last number of SLACK or the period of WAVEFORM | refused | these take an unsigned value; SETUPHOLD, RECREM, SKEW, NOCHANGE and the environment's rvalues take signed ones | not tried |
| an edge on the output port of an IOPATH | refused | port_instance has no edge | not tried |
| a CELL with two INSTANCE entries, CORRELATION, GLOBALPATHPULSE, constraints inside TIMINGCHECK | refused | forms of the 2.1 syntax that the IEEE productions quoted do not hold. The reader applies those productions to files of every version; a 2.1 file that uses them is refused with its line and column | refuses two INSTANCE entries |
| a line break inside a quoted string | refused | the standard's section on quoted strings allows white space in them. Refused so that a missing closing quote is reported at its own string, not at the next quote of the file | reads it |
| a byte outside ASCII | refused | the sources read here do not say which bytes SDF allows, so such a byte is refused rather than guessed | not tried |
| a name that starts with a digit | refused | the productions quoted let an identifier start with any of its characters, a digit too; refused because a name such as `1` could not be told from a scalar constant in a COND | its lexer, read and not run, starts a name with a letter, `_` or an escape |
| an unescaped `[` in an INSTANCE path, a hierarchy divider other than the file's | refused | cell_instance is a hierarchical identifier without a bit; the other divider character is an ordinary character and is escaped | reads `[` and `]` in names |
| a WAVEFORM whose edges do not come in posedge and negedge pairs | refused | edge_list is pairs of posedge and negedge, every pair in the order of the first | refuses the file |

The one-cell files behind the OpenSTA column were written and run outside the repository and are not committed; the cases that decide the reader's behaviour are in `tests/cases/sdf/` and `tests/cases/sdf/garbled/`.

`python3 -m imzed.sdf.opensta --libs lib/sky130hd/tt --out build` has OpenSTA write SDF for the bus design in `designs/bus/` (ebufn_2, einvp_1 and einvn_8 on one net that feeds A0 of a mux2i_1, with the bus load set by `set_load` in `bus.sdc`) with `sta/write_sdf.tcl`. The reader then reads it, and every slot is compared with the same run's `report_dcalc`, within the rounding of the printed digits (0.001 ps). On the committed sky130hd tt libraries all 116 slots of the 15 IOPATHs agree. OpenSTA 3.1.0 writes two delvals on each enable IOPATH and no disable arc at all, so an annotator that follows the standard gives the disable transitions 0Z and 1Z the enable delays. On einvp_1 that is 649.4 ps for 0Z where the disable arc gives 427.9 ps, and 228.8 ps for 1Z against 576.6 ps. The comparison lists these slots as absent. OpenSTA also writes `IOPATH S Y` of mux2i_1 twice without edges, once per sense, so the second entry replaces the first. Yosys 0.69 writes no SDF, while nextpnr-ice40 does, and its file is read in the tests (`tests/fixtures/`).

## hdll twin

Release 3 characterises sky130_fd_sc_hdll__ebufn_2 beside its hd twin sky130_fd_sc_hd__ebufn_2 and reports what changes in every arc when you swap one for the other on the same net.

| kit | cells | netlist | corners |
|---|---|---|---|
| sky130_fd_sc_hdll (`sky130hdll`) | ebufn_2 | Magic extraction of the kit's GDS, capacitance only | ff_100C_1v95 (1.95 V, 100 C), tt_025C_1v80 (1.80 V, 25 C), ss_n40C_1v44 (1.44 V, -40 C) |
| sky130_fd_sc_hd (`sky130hd`) | ebufn_2 | as for Release 1 | ff_100C_1v95 and ss_n40C_1v44, besides ff, tt and ss |

The hdll library lies outside `libs.ref` under `$PDK_ROOT/sky130_fd_sc_hdll`, with gzipped Liberty for its three corners and no `.mag` view. Its cells are extracted from the library's GDS with the same capacitance-only extraction as hd: `extract/gds_to_mag.tcl` reads the GDS, annotates the pins from the LEF, because many hdll pin labels lie just outside their pin shapes and Magic would read them as plain text, and saves the cell's `.mag` view for `extract/extract.tcl`. Each extraction must give exactly the transistors of the kit's CDL, by model, W and L with `m=` counted, or it fails. sky130_fd_sc_hdll__ebufn_2 comes out with the CDL's 12 devices and ports. The hd kit ships the hdll conditions ff_100C_1v95 and ss_n40C_1v44 too, so they are two more sky130hd corners, characterised for ebufn_2 alone. They are not SDF corners: the hd bus SDF takes its triples from ff, tt and ss.

The hdll Liberty differs from hd's in two ways that the flow follows.

- Its `slew_derate_from_library` is 0.75 with 20% and 80% slew thresholds. A deck's input ramp therefore has a 20-80% time of 0.75 times the table's input transition, and a written transition is the output's 20-80% time divided by 0.75. The written library keeps the kit's derate and says so in its header comment.
- It splits the enable and disable arcs by output edge (`three_state_enable_rise` with `when : "(A)"`, `three_state_enable_fall` with `(!A)`, and likewise for disable). Imzed writes one `three_state_enable` and one `three_state_disable` arc, as on hd, and each edge's grid starts from the kit's arc of that edge.

### Kit median and unseen points

The figures below come from `signoff run --only reference` on copies of `signoff/sky130hdll.toml` and `signoff/sky130hd.toml` naming the libraries of `imzed characterise --kit sky130hdll --corner ff_100C_1v95 --corner tt_025C_1v80 --corner ss_n40C_1v44` and `imzed characterise --kit sky130hd --corner ff_100C_1v95 --corner ss_n40C_1v44 --cell ebufn_2`, with the committed sky130hd tt library of ebufn_2. Each median is that of ebufn_2 alone, the only cell at these corners.

| kit | corner | kit median error of ebufn_2 | written |
|---|---|---|---|
| sky130hdll | ff_100C_1v95 | 11.34% over 392 entries | no, left out |
| sky130hdll | tt_025C_1v80 | 11.42% over 360 entries | no, left out |
| sky130hdll | ss_n40C_1v44 | 9.92% over 360 entries | yes, `lib/sky130hdll/ss_n40C_1v44/` |
| sky130hd | ff_100C_1v95 | 11.20% over 652 entries | no, left out |
| sky130hd | tt | 11.73% over 336 entries | yes, as one of seven cells (8.80% over all) |
| sky130hd | ss_n40C_1v44 | 18.38% over 360 entries | no, left out |

ebufn_2 misses the 10% bound on its own at most conditions of both kits, and hd tt passes only over its seven cells. The kits index by total net capacitance and give Z 2.754 fF (hd) and 2.963 fF (hdll), about half the extracted driver-off value (5.2 to 5.6 fF at tt), so at equal index Imzed's runs see a lighter external load than the kit's did. Every three-state table of both twins passes the unseen-point check at every one of these corners (`reports/unseen/`), so the tables agree with ngspice. The left-out corners stand in `signoff/pending` with their medians. As a probe, the hdll inverter and buffer were characterised at the three corners too: their medians at tt were 7.31% and 12.43%, at ff 14.41% and 24.26% and at ss 23.15% and 8.56%, and with them in the library the ss median would have been 15.5%. They are not in the release, whose cell is ebufn_2 alone.

| kit | corner | worst unseen point of ebufn_2, against its bound of 5% or 2 ps |
|---|---|---|
| sky130hdll | ff_100C_1v95 | -4.39%, -6.304 ps (0.88 of its bound) on A/combinational cell_rise, 10 tables pass |
| sky130hdll | tt_025C_1v80 | +3.28%, +2.255 ps (0.66 of its bound) on TE_B/three_state_disable cell_fall, 10 tables pass |
| sky130hdll | ss_n40C_1v44 | +4.94%, +1.655 ps (0.83 of its bound) on TE_B/three_state_disable cell_fall, 10 tables pass |
| sky130hd | ff_100C_1v95 | -4.50%, -23.623 ps (0.90 of its bound) on TE_B/three_state_enable cell_rise, 10 tables pass |
| sky130hd | ss_n40C_1v44 | +4.17%, +2.553 ps (0.83 of its bound) on A/combinational fall_transition, 10 tables pass |

`signoff run signoff/sky130hdll.toml` judges the ss_n40C_1v44 library. Its 9 failing arcs items on Z are the doubled pin capacitance of section Own checks, and `imzed.signoff_z` reads each at the index plus Z's own 4.354 or 4.690 fF within 1.4% of `signoff`'s ngspice value. That agreement also shows that `signoff` and Imzed apply the 0.75 derate alike.

### Twin report

`python3 -m imzed.twin [--condition ff|tt|ss ...] [--out build] [--report reports/twin.sky130hdll.md]` runs both cells directly in ngspice at the three conditions and writes every grid point to `OUT/reports/twin.sky130hdll.csv` and a short report. The committed `reports/twin.sky130hdll.md` was generated by `python3 -m imzed.twin`.

The two kits' grids differ (at tt hd's load index ends at 128.2 fF and hdll's at 88.1 fF), so each arc and condition gets one common grid. Its slews are the hd kit's, at equal physical 20-80% time on both cells, and its external loads are the hd kit's index less hd's own Z capacitance, cut at hdll's largest external load. Both cells drive exactly these capacitors, so the comparison is what a user sees who swaps one cell for the other on the same net. Each disable arc runs on its own cell's pull resistor. The report gives, per arc, table and condition, the median and worst difference (hdll minus hd) in ps and %, and the Z capacitance, pull resistor and LEF area of both cells.

| arc | table | ff | tt | ss |
|---|---|---|---|---|
| A to Z data | cell_rise | +17.1 (+12.2%) / +104.5 at 282.3 ps, 121.55 fF | +22.4 (+12.1%) / +113.9 at 1500.0 ps, 85.15 fF | +70.0 (+14.0%) / +490.5 at 5000.0 ps, 91.56 fF |
| A to Z data | cell_fall | +20.2 (+14.0%) / +102.2 at 1500.0 ps, 121.55 fF | +29.9 (+15.1%) / +121.4 at 1500.0 ps, 85.15 fF | +133.3 (+16.7%) / +337.4 at 5000.0 ps, 0.50 fF |
| A to Z data | rise_transition | +17.3 (+14.3%) / +141.8 at 10.0 ps, 121.55 fF | +15.4 (+12.2%) / +110.0 at 53.1 ps, 85.15 fF | +62.9 (+16.9%) / +533.8 at 28.2 ps, 91.56 fF |
| A to Z data | fall_transition | +1.9 (+1.7%) / +3.2 at 10.0 ps, 26.02 fF | +2.7 (+3.6%) / +3.8 at 10.0 ps, 7.92 fF | +15.0 (+9.4%) / +16.1 at 28.2 ps, 7.69 fF |
| TE_B to Z enable | cell_rise | +44.0 (+17.3%) / +215.1 at 1500.0 ps, 0.50 fF | +39.4 (+15.0%) / +132.0 at 1500.0 ps, 85.15 fF | +121.6 (+15.7%) / +507.0 at 5000.0 ps, 91.56 fF |
| TE_B to Z enable | cell_fall | +12.4 (+9.3%) / +80.5 at 1500.0 ps, 0.50 fF | +14.8 (+10.4%) / +94.7 at 1500.0 ps, 85.15 fF | +77.2 (+11.5%) / +296.5 at 5000.0 ps, 0.50 fF |
| TE_B to Z enable | rise_transition | +10.0 (+14.1%) / +141.8 at 53.1 ps, 121.55 fF | +10.7 (+11.6%) / +110.0 at 23.1 ps, 85.15 fF | +61.8 (+16.9%) / +533.8 at 28.2 ps, 91.56 fF |
| TE_B to Z enable | fall_transition | +1.3 (+1.8%) / +1.8 at 10.0 ps, 26.02 fF | +1.6 (+2.2%) / +2.0 at 53.1 ps, 19.89 fF | +6.5 (+4.8%) / +7.3 at 79.4 ps, 19.12 fF |
| TE_B to Z disable | cell_rise | +2.4 (+0.7%) / -28.8 at 1500.0 ps, 0.50 fF | +3.3 (+1.5%) / -3.9 at 1500.0 ps, 0.50 fF | +231.9 (+71.2%) / +1122.0 at 223.6 ps, 91.56 fF |
| TE_B to Z disable | cell_fall | +9.8 (+3.2%) / -84.3 at 1500.0 ps, 26.02 fF | +7.4 (+4.1%) / -37.1 at 1500.0 ps, 0.50 fF | +333.4 (+108.1%) / +1172.6 at 5000.0 ps, 91.56 fF |

By the medians, hdll's ebufn_2 is 9% to 17% slower than hd's on every delay and rising transition of its data and enable arcs, and 2% to 9% slower on its falling transitions. It has 0.3 to 0.4 fF more driver-off capacitance on Z and 11% more area (12.512 against 11.261 um2). At ss the disable arcs run on 100 kohm (hd) and 200 kohm (hdll), so their difference there is mostly the resistors'.

`tests/test_twin.py` recomputes one delta at tt from the two twins' libraries (hd's committed one and hdll's tt library, kept in `tests/cases/twin/` because that corner is left out), read at the same physical slew and at the index that gives the same external load on each. A pin capacitance counted twice on either twin, or the hdll table read at hd's derate, moves that delta by more than twice the test's 3 ps tolerance. The test runs the command at tt, so CI runs both twins there. The ff and ss conditions cost about 450 core-seconds more and run in `make audit`.

## CI

`.ci/run` installs what it uses, runs `make test`, and then characterises the fixed sample named in `.ci/sample.toml` from an empty cache: every cell at every corner whose libraries are committed, the reference cells inv_1 and buf_1 at the left-out sky130hd ff and ss corners, and sky130hdll ebufn_2 at its left-out typical corner tt_025C_1v80. sky130hd ebufn_2 at the twin's conditions and sky130hdll ebufn_2 at ff_100C_1v95 are left out and not characterised in CI. Their unseen-point reports are committed from the full run, and `tests/test_twin.py` runs both ebufn_2 twins at tt. The other cells of ff and ss are not characterised in CI, because einvn_8 alone takes about 500 s of one core at ff and longer at ss; their findings stand in the committed `reports/findings.sky130hd.md` from the full run. The whole characterisation of both kits does not fit the CI budget of 60 minutes on two cores (see Performance). The sample runs the unseen-point check again on ebufn_2 and einvp_1 at sky130hd tt, and on inv_1 and buf_1 at ff and ss, which have no three-state table to check and so take no committed report. sg13g2_ebufn_2 is not run again at any corner, because its refined enable tables (16 x 18 and 10 x 12 entries) make each corner's check cost about 11 minutes of CI on two cores (the typ step took 1108 s with the check on commit ff04b33, against about 215 s for fast without it). With the typ check, CI on two cores took 3455 s on that commit, 145 s under its budget of 60 minutes, before the second playback of every bus path and its fault were added. sky130hdll ebufn_2 is not run again either, because its six unseen-point decks take about 60 s each at tt_025C_1v80 and about 360 s each at ss_n40C_1v44, and neither is sky130hd einvn_8 at tt, whose six decks took 110 s to 252 s each on two cores (section Performance), because with the hdll characterisation and the twin test CI took 3529 s on two cores with it (commit 0ad394d), over its budget of 60 minutes. A cell of the sample that is not run again takes its verdicts from the committed report `reports/unseen/KIT.CORNER.txt`, and CI fails unless the library just written is the very file that report judged (equal SHA-256).

CI then checks the pin capacitance of every committed library, and requires every committed library to have a passing line for each of its three-state tables in a committed unseen-point report that judged exactly that file (`imzed check --only evidence`). It runs `signoff run` on the three configurations, which judge the committed libraries and hold the rebuilt sample equal to them, reads the failing Z items with `imzed.signoff_z`, and prints the pending list. Every committed library is in the sample and is rebuilt byte for byte. Last, CI maps `synth/bus_mux.v` with `abc -liberty` onto the libraries of each written sky130hd and SG13G2 corner it built (the hdll release holds ebufn_2 alone, which ABC cannot map onto, and stands in `signoff/pending`), runs `imzed audit` per kit on the written corners with every cell and on the left-out corners with the reference cells, whose rows are "not in library" and are weighed against the typical corner, with the short findings written to `build/reports/written/` and `build/reports/left-out/`, writes the project's SDF of both kits' bus designs on the libraries it built, checks every slot against `report_dcalc` and has OpenSTA read the SG13G2 file back, plays back the timed paths of both kits' bus designs on the libraries it built and judges them against the per-corner SDF, and has OpenSTA write and the own reader read OpenSTA's SDF of the sky130hd bus design on the sky130hd tt libraries it built.

## Performance

Each ngspice process runs one deck on one thread, so its time is the core time. The figures below come from `.ci/run` on a fresh clone with an empty HOME and an empty cache, on this 8-core machine, and the last column from the same run limited to two cores with `taskset -c 0,1`. Commit c2b323a still ran one unseen-point deck per cell, and other runs shared the machine during its unseen-point decks. Commit fb1e131 runs one unseen-point deck per cell, arc and output edge, and its sample runs the check on einvn_8 and on sg13g2_ebufn_2 at fast and slow as well.

| step | c2b323a, 8 cores | fb1e131, 8 cores | fb1e131, 2 cores |
|---|---|---|---|
| `make test` | 83 s | 63 s | 63 s |
| characterisation decks, sky130hd tt | einvp_1 44.1 s, ebufn_2 51.4 s, mux2i_1 132.0 s, einvn_8 264.1 s | 38.9, 48.8, 96.6 and 196.6 s | 39.0, 46.6, 96.5 and 191.8 s |
| characterisation decks, SG13G2 | ebufn_2 30.4 s (typ), 49.6 s (fast), 42.4 s (slow), a21oi_1 150.8 s (typ) | ebufn_2 31.5 s (typ), a21oi_1 141.8 s (typ) | ebufn_2 30.6, 45.1 and 40.6 s, a21oi_1 142.2 s (typ) |
| unseen-point decks, sky130hd tt | one per cell: einvp_1 467.3 s, ebufn_2 474.8 s | six per cell: ebufn_2 45.6 to 59.9 s, einvp_1 34.9 to 76.8 s, einvn_8 132.3 to 308.5 s | ebufn_2 39.0 to 51.6 s, einvp_1 25.0 to 47.7 s, einvn_8 109.6 to 251.8 s |
| unseen-point decks, sg13g2_ebufn_2 | 209.5 s (typ) | 92.6 to 94.7 s (typ), 73.6 to 76.7 s (fast), 130.4 to 135.3 s (slow) | 90.1 to 93.1 s (typ), 66.3 to 74.5 s (fast), 123.9 to 129.5 s (slow) |
| step `characterise-sky130hd-tt` | 753 s | 567 s | 988 s |
| `.ci/run` in all | 1325 s | 1207 s | 1688 s |

The unseen-point decks took about 690 s of the 1325 s on c2b323a (52%), about 660 s of the 1207 s on fb1e131 with all cores (55%), and about 1170 s of the 1688 s on two cores (69%). With all cores the critical path is now einvn_8, whose characterisation deck (197 s) is followed by its A to Z unseen-point decks (308 s). A characterisation deck costs about 22 core-seconds per arc on sky130hd (17 arcs at tt in 374 s, model loading and pin capacitance included) and about 25 on SG13G2 (7 arcs at typ in 173 s). Release 1 has 69 arc-corners, so characterising all of it on committed grids takes about 26 core-minutes, or 13 minutes on two cores, and its unseen-point check about twice that. Later commits add sg13g2_a21oi_1 at fast and slow to the sample, the Yosys mapping, the audit and the SDF check. `.ci/run` took 1478 s on commit 61207f2 with all cores and 2164 s on commit 8f171a5 with `taskset -c 0,1`, within the 60 minutes on two cores. The plan's budget of 20 minutes on two cores for the characterisation holds, and the check does not fit its 5 minutes, so CI runs the sample.

Each instance of a deck sees one input edge, the one it measures (section Conventions), so a transient lasts one settling time instead of two. On ebufn_2 at tt this cut the characterisation deck from 87.3 s to 56.5 s (the pin-capacitance run is unchanged), and every table value of ebufn_2 and einvp_1 moved by at most 0.035% or 0.04 ps. SG13G2's PSP decks cost about the same per transistor and time step as sky130's, but their transients are longer, because the kit's slowest tables settle later.

The whole Release 1 does not fit the CI budget, so CI runs the sample of `.ci/sample.toml` (section CI). Before the unseen-point check was split, the one deck of einvn_8 took 2536 s at tt and 4225 s at ff on its refined grids, with up to sixteen decks sharing the machine. Refinement is not run in CI. Its first pass took 808 s (ebufn_2 at ff) to 2263 s (ebufn_2 at ss) per cell, and a pass of einvn_8 at ss ran out of memory until every transient's vectors were destroyed once measured.

The six-pass refinement made sg13g2_ebufn_2's enable tables 10 x 12 to 16 x 18 entries, and its characterisation deck grew from about 31 s to 212 s at typ in CI. On commit e70c7e0, whose sample ran the unseen-point check on sg13g2_ebufn_2 at typ alone, `.ci/run` took 2427 s on a fresh clone with an empty HOME under `taskset -c 0,1`, while other runs used the remaining six cores. Its steps took 96 s for `make test`, 947 s for sky130hd tt, 895 s for SG13G2 typ with the check and 215 s and 207 s for fast and slow without it, and under 60 s for the own checks, both `signoff` runs, the mappings, the audits and the SDF check together.

On commit b3a589a, with inv_1, buf_1 and nand2_1 in the release, the project's SDF and its checks, and the path playback, `.ci/run` took 2785 s on a fresh clone with an empty HOME under `taskset -c 0,1`, while other work used the remaining six cores. Its steps took 151 s for `make test`, 1025 s for sky130hd tt, 877 s for SG13G2 typ with the check and 213 s for fast, 10 s and 17 s for the reference cells at sky130hd ff and ss, 84 s for `signoff run signoff/sky130hd.toml` (78 s of it the path fault, which plays the sky130hd paths twice), under 5 s for the SDF writer, its slot checks and the read-back together, and 37 s and 28 s for the path playback of sky130hd and SG13G2.

On commit ccda691, with the hdll twin, `.ci/run` took 2956 s on a fresh clone with an empty HOME under `taskset -c 2,3`, while a run of commit 0ad394d used cores 0 and 1 and took 3529 s. That earlier commit still ran einvn_8's unseen-point check at sky130hd tt (1082 s for that step against 609 s without it). The steps of the twin added 275 s for `make test` against 151 s before (the twin test runs both twins at tt, about 90 s), 56 s for sky130hdll ebufn_2 at tt_025C_1v80, 255 s at ss_n40C_1v44 (one deck on its refined 13 x 10 disable grid), 5 s for its capacitance check, 3 s for `signoff run signoff/sky130hdll.toml`, and 12 s and 13 s for its two audits. The twin report at all three conditions costs about 555 core-seconds and runs in `make audit` only.

On commit 3d8ce1b, with the per-corner SDF and its read-backs, en0 on driver0's enable, and the interrupt and placement tests, `.ci/run` took 3300 s on a fresh clone with an empty HOME under `taskset -c 0,1`, with the other six cores mostly idle; commit 918005e, before the interrupt work, took 3063 s while helpers used the other cores. The steps that changed took, on 3d8ce1b: 386 s for `make test` (284 s on 918005e; the interrupt tests and the new SDF command tests), 576 s for sky130hd tt and 1095 s for SG13G2 typ (557 s and 973 s on 918005e, on the same decks, every one simulated from an empty cache), 1 to 2 s each for the SDF write, slot check and read-back of each kit, the read-back of sky130hd now included, 85 s and 19 s for `signoff run` of sky130hd and SG13G2 (two more SDF faults and the equal-load fault), and 29 s for the sky130hd audit of the written corner. That leaves about 300 s of the 60 minutes.

Refinement decks now run one per table and output edge. A deck of a pass of sg13g2_ebufn_2's enable tables took 278 s to 503 s, and one of einvn_8 at ss 260 s to 1334 s, with up to sixteen decks sharing the eight cores.

## Pending list

`signoff/pending` holds a row for every figure not yet met and every part of the plan not yet built. `signoff` reads the rows keyed `sky130hd:CHECK:ITEM`, `sg13g2:CHECK:ITEM` and `sky130hdll:CHECK:ITEM`, and the rows keyed `imzed:AREA:ITEM` are the project's own. A row never names an accuracy check (kit median, unseen points, timed paths): `python3 -m imzed.pending --check` fails on such a row, and CI prints the whole list.
