# Plafa

Plafa generates arithmetic standard cells for the IHP SG13G2 process that the
kit's sg13g2_stdcell library lacks: full adders, carry generate, transmission
gate multiplexer and XOR, and compressors. Each cell abuts sg13g2_stdcell in its
3.78 um row on the 0.48 um CoreSite, with Metal1 rails and the wells and
substrate tied as the kit's cells tie them.

## 1. Design

A cell starts as a CDL schematic in `cells/`, written from a published
topology, with a small description beside it. The Rust program `plafa` reads
the kit's DRC rule values (`sg13g2_tech_default.json`), the row template in
`tech/sg13g2_template.toml` and the schematic. The template is measured from
the kit's LEF and GDS by `tech/extract_template.py` and is never edited by
hand.

Each description names its row set (`row_set`), which fixes the Metal1 rows of
the channel, the two rows of poly-contact pads and so the widest device of
each strip. Both sets keep the strips at the implant rules (NMOS from
0.48 um, PMOS up to 3.30 um) and the outer contact rows at the Metal1 pitch
from them. The first set runs its rows at the pitch across the cell with the
pads two rows apart (1.31 and 1.99 um), so that a free row lies between them,
and takes an NMOS up to 0.61 um, with one contact row, and a PMOS up to
1.09 um. The second set puts the low pad just clear of the kit's widest NMOS
(0.74 um, measured into the template from the kit's cells) and the high pad
Gat.b above it (1.44 and 1.92 um), which gives an NMOS of 0.64 um or more two
contact rows and a PMOS up to 1.16 um, at the cost of the free row.
`plafa/src/stack.rs` derives both sets from the rule values and the template
and checks every clearance that fixes them (`Stack::margins`) each time it
builds one.

Before the models are built, every signal net is renamed after its first
appearance on the devices, so that two schematics that differ only in their net
names give the same models and the same solver work, and the drawing takes the
schematic's names back before GDS and LEF are written. Placement is an integer
model: devices go into gate columns, a PMOS and an NMOS of one gate net may
share a gate line, and neighbours share diffusion only where their facing
terminals carry one net. The gap between two columns comes from one gap
function of the rule values, poly-contact pad rows included. The objective is
the width in sites alone, which CP-SAT proves; each strip's rows bound its
shared joints by its least number of diffusion runs and the width those runs
allow, and a crossing bound keeps the nets across each column boundary within
the Metal1 rows left there. An arrangement model then holds that width and
picks, within its limit, the placement whose most crowded boundary holds the
fewest nets, then the fewest columns, the fewest crossings and the least
pitches, with the mirror image cut away. A cell's description may set a least
width in sites only where every narrower placement was tried, and the build
log and the generation report name the floor. Routing is a feasibility
model on a grid graph of Metal1 rows, Metal2 tracks, contacts and Via1: each
net is one flow from its first terminal to its other terminals and access
points, over a window of the grid around its terminals widened by the
description's `route_window` gate columns, with spacing kept as exclusions
between drawn footprints. Every signal pin has access points on two Metal2
tracks. An access point is a Via1 of the pin's net that is not drawn: its
Metal1 pad, its Metal2 pad and a 0.6 um Metal2 run along the track keep the
exclusions of drawn metal against every other net, so that the block router
can drop a via and leave it. Horizontal Metal2 is bounded by a count in the
cell's description, because each horizontal segment takes every track it
crosses. No signal metal comes near the cell's side edges. The models are
written as LP files and solved by CP-SAT through `solver/solve.py`, which
accepts only a proved optimum of a placement model, the best arrangement found
and a satisfying assignment of a routing model, within a limit of deterministic
work from `solver/limits.toml`. Before the routing model is solved, a
negotiated-congestion router searches the same windows with a fixed list of
seeds. A legal routing it finds is handed to CP-SAT as a hint. Where it finds
none, its least congested routing is repaired in stages: the nets in conflict
are freed, then also those with metal near a conflict, then all metal within
six grid columns of one, each time with the rest held where the router put it,
and only then is the windowed model solved. A windowed model with no answer
proves nothing. The whole grid is then solved first without access points, a
relaxation of the full model, so that an infeasible answer proves the
placement unroutable, and only a placement that it does not refute is solved
over the whole grid with its access points. The model's assignment is always
the route. A placement proved unroutable is cut away with its flip twins and
its mirror image at its width and below, so that the same arrangement is tried
again wider, and placement is solved again, up to a retry count set for each
cell. A whole-grid model that reaches its limit fails the build. A placement
known to need more than that is named in the cell's description by the column
order that the build prints, with the effort its whole grid reached, and is cut
before it is solved; such a cut is not a proof, so each one is a pending row
`todo:unproved:CELL`. Every solve of a cell, over all its tries, spends from
one effort cap of the `[cap]` table of `solver/limits.toml`, and the build
fails when the cap is spent.

The solved cell is drawn in integer nanometres, checked by plafa's own rule
checker before and after routing, and written as GDS (gds21) and LEF. Metal
pads grow to the minimum areas along their track first and never into
another net's access point. A LEF pin holds its net's Metal1 and Metal2, and
only other nets' metal is an obstruction. `tools/access_tracks.py` counts
each pin's access tracks from the LEF alone and fails a cell with a pin on
fewer than two, and `tools/pin_access.py` runs OpenROAD's pin-access step on
a small design holding each cell in every flip and fails on any DRT-0073.
Each cell is then judged by the sign-off command.

Each built cell is extracted by `signoff extract` and characterised on that
netlist by `char/characterise.py` with ngspice, at every corner of
`signoff/kit.toml`. Each arc is screened in every side state that sensitises
it at the centre of the grid, and the slowest state of each output edge is
then swept over 6 input slews by 6 loads, with delay at 50% and slew from 20%
to 80% as in the kit's Liberty. One deck holds a whole table as parallel
instances, each with its own ramp, load and supply, and both edges in one run.
The measured output carries the load of the point and every other output the
least load of the tables, because outputs that a latch ties together, as
FA_SRPL_X1's S and S_N, slow each other by their loads, and the supplies
charge every loaded output. FA_SRPL_X1's S and S_N tables therefore hold only
while the other sum output is left at that load. They also assume ideal sources
on every input. The pass network draws the output current through the drivers
of its inputs, so a path through FA_SRPL_X1 that cells drive is slower than
OpenSTA reports from these tables. Pin capacitance is the charge drawn from
the pin's ramp over the swing in every side state, with every output at that
least load, leakage is the power from every source in every input state, and the energy of an edge is what the supplies give less leakage and
the load's CV², the whole event's in each arc, so that an event that switches
two outputs, as FA_MIR_X1's S and CO, is counted in both of their arcs, as the
sign-off's arcs check reads the tables. Every ngspice run is a batch process with one thread in its
own folder under `build/char`, and the runs of all cells and corners share
one pool of `JOBS` slots. `char/liberty.py` writes one library per cell and
corner under `views/lib` and the merged library `views/plafa_core_CORNER.lib`
that users take. `char/verilog.py` writes each Verilog model, whose specify
delays are read from the committed typical Liberty at an input slew of
0.0966 ns and a load of 0.0234 pF.

The core block in its first form (`block/`) is an 8-bit adder of 20
XOR2_TG_X1, 12 CGEN_X1, 5 MUX2_TG_X1 and 8 sg13g2_and2_1, with its upper
half computed for both carry-ins. It and its kit-cell twin, in which
sg13g2_xor2_1, sg13g2_a21o_1 and sg13g2_mux2_1 stand in for the project's
cells, are placed and routed by OpenROAD-flow-scripts on the ihp-sg13g2
platform with the track file generated from the template. A pre-floorplan
hook connects the supplies and marks the project's cells do-not-touch.
`block/summary.py` reads both runs' reports and fails on a DRT-0073, a
detailed-routing violation or a missing report.

## 2. Commands

The two commands below are run from the repository's root. Both install what
they need: a Python virtual environment in `.venv` with the pinned packages of
`solver/requirements.txt`, and the Rust crates that `plafa/Cargo.lock` pins.

| Command      | What it does                                                                 |
|--------------|------------------------------------------------------------------------------|
| `make`       | builds every cell and view: `build/gds/CELL.gds`, `build/lef/CELL.lef`, and under `build/views` the Liberty and Verilog |
| `make check` | unit tests (cargo test, pytest), the placement study, then the whole sign-off of `signoff/core.toml` |

`make pin-access` runs OpenROAD's pin-access check on the built cells, and
`make block` runs the core block and its twin through the flow into
`build/block`, which signoff's routed check reads. `make views` extracts and characterises the built cells and writes their
Liberty and Verilog, and `make publish` copies the rebuilt LEF, Liberty and
Verilog into `views/`, which signoff's rebuilt check holds equal to the ones
that CI builds. `make cell CELL=NAME` rebuilds one cell, and `make template` measures the row
template again from the kit. `make study` holds the placement model to an
exhaustive search on the generated cases in `tests/cases/placement` and on
every library cell, and writes its report to `doc/reports`. `make cells` keeps
each build's log in `build/logs` and writes `build/reports/generation.rst`, the
model sizes, efforts against `solver/limits.toml` and routing figures of every
cell; `doc/reports/generation.rst` is a copy from a named run. FA_MIR_X1 is
built one site wider than its proved width (`widen` in its description);
FA_SRPL_X1 and CGEN_X1 are built in the second row set, the other cells in the
first. `make sets` builds each cell described in the first set again in the
second, in a copy of the sources under `build/sets/second`, and writes the
table of both sets (`doc/reports/row_sets.rst` gives the study run and the
choice of each cell's set). `make srpl-latch` sweeps FA_SRPL_X1's latch NMOS at
both corners (`doc/reports/srpl_latch.rst`). The characteriser simulates an
arc of a pin that switches with its complement, as FA_SRPL_X1's A_N with A,
once, as the arc of the first pin of the pair, and writes its tables for both
pins with the sense turned for the inverted one. The environment must give `PDK_ROOT` (the kit is
`$PDK_ROOT/ihp-sg13g2`) and `PYTHON_EXE` (a Python with KLayout's module).

## 3. Sign-off

The project needs the command `signoff`, installed on the machine, as its
sign-off. It runs the kit's DRC and LVS, abutment, extraction, LEF and the
other checks on what `make` built, and plants the faults listed in the
configuration. Only a last line of `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has failed items, and each of them is a row of
`signoff/pending` with its reason. The same file lists every cell, bench, block,
study and fault of the plan that is not built yet.

## 4. Packages

OR-Tools' CP-SAT solves both models; z3-solver, which the requirements name as
the other choice, is not used. gds21 writes the GDS. The LEF is written as
text by plafa, because lef21 0.2 writes `MACRO name ;`, which is not legal
LEF; lef21 reads the written LEF back in the unit tests.

ngspice 45 and Icarus Verilog, as installed on the machine beside the kit,
run the characterisation and the test that compiles each written Verilog
model. The characteriser and the Verilog writer use the Python standard
library only.
