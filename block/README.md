# Blocks

The core block is an 8-bit adder with a carry-select upper half, placed and
routed by OpenROAD-flow-scripts on the ihp-sg13g2 platform next to a twin that
computes the same function from kit cells only. This page describes the first
form of the block, which is built from XOR2_TG_X1, CGEN_X1 and MUX2_TG_X1
before the adder cells exist, and fixes what the block study must measure.

## 1. Core block, first form

Each bit's propagate and sum come from XOR2_TG_X1 and its generate from
sg13g2_and2_1. The lower four bits ripple through CGEN_X1 from `ci`. The upper
four bits are computed twice, once with carry-in 0 (sg13g2_tielo) and once with
carry-in 1 (sg13g2_tiehi), and the lower carry `c[4]` selects the upper sum bits
and `co` through MUX2_TG_X1. The bit 4 sum and carry cells of each copy take
the constant, so both copies have the same cells.

The netlists are written by `block/netlist.py`. The table below gives the cells
of both forms.

| Role               | core_first     | core_first_twin | Count |
|--------------------|----------------|-----------------|-------|
| propagate, sum     | XOR2_TG_X1     | sg13g2_xor2_1   | 20    |
| generate           | sg13g2_and2_1  | sg13g2_and2_1   | 8     |
| carry              | CGEN_X1        | sg13g2_a21o_1   | 12    |
| select             | MUX2_TG_X1     | sg13g2_mux2_1   | 5     |
| constant           | sg13g2_tielo, sg13g2_tiehi | the same | 2 |

In the twin, G goes to the a21o's B1, P to A2 and the carry to A1, the faster
of the two AND inputs.

## 2. Flow settings

The netlists are already mapped, so synthesis is skipped through
SYNTH_NETLIST_FILES and the netlist enters the flow unchanged. The pre-floorplan
hook connects every VDD and VSS pin and marks every instance of the project's
cells do-not-touch. Ports are not buffered and tie cells are not split, so
both routed blocks hold exactly the cells of their netlists. The table below lists the settings
that differ from the platform's defaults.

| Setting           | Value                                        |
|-------------------|----------------------------------------------|
| clock             | virtual, 2.5 ns                              |
| port delays       | 0.5 ns on every input and output             |
| port drive, load  | sg13g2_buf_1, 5 fF                           |
| die               | 141 um x 145 um                              |
| core              | (20.16, 22.68) to (120.48, 124.74) um        |
| tracks            | tech/make_tracks.tcl                         |
| fill              | sg13g2_fill_1, _2, _4 and _8, no decap       |
| OR_SEED           | 42                                           |
| NUM_CORES         | 4                                            |

The die is set by the platform's power ring, which needs a core of at least
100 um with a 20 um margin. The twin meets the 2.5 ns clock at the typical
corner with about 0.5 ns of slack.

Only the typical Liberty is read by the flow, because the platform sets no
CORNERS. The slow Liberty is passed as ADDITIONAL_SLOW_LIBS for a later
multi-corner run.

## 3. Running

`make -C block` runs both designs from clean folders, one after the other, and
then the summary. The project's views are taken from CELL_LEF_DIR (views/lef),
CELL_GDS_DIR (build/gds) and CELL_LIB_DIR (views), which can be set on the
command line to point at a newer build. `make -C block summary` reads the last
runs again.

Each design runs in `build/block/DESIGN/` with the usual ORFS folders below it,
a `flow.log`, the flow's exit status in `flow.status` and GNU time's report in
`time.txt`. The summary is written to `build/block/summary.json`.

The summary exits with the status given in the table below.

| Status | Meaning                                                         |
|--------|-----------------------------------------------------------------|
| 0      | every design routed with no violation, no DRT-0073 and positive slack |
| 1      | a flow stopped, routing left violations, DRT-0073 appeared, slack is negative, the standard-cell area differs by more than 0.5% from the sum of LEF sizes over the final netlist, or the wire length differs by more than 2% from the sum over the routed DEF |
| 2      | a run folder, report, metric, needed line, LEF, master size or routed DEF (with its UNITS, NETS section and routing lines) is missing or unreadable |

The standard-cell area is worked a second time from the routed netlist and
the LEF SIZE of each master (fill cells, class CORE SPACER, are left out, as
the flow leaves them out). Both blocks agree with the flow's figure to within
0.001%.

The wire length is taken from the detailed router's last total in
`5_2_route.log` and summed a second time from the NETS section of
`6_final.def`. Each routed segment counts with the Manhattan distance between
its end points, divided by the DEF's UNITS DISTANCE MICRONS. Vias, RECT
patches and end extensions are left out and special nets are not read,
because the router counts the same way. The router also rounds its figure down
to a whole micron, so the DEF sum is slightly larger (1571.83 um against
1571 um for core_first, 1773.96 um against 1773 um for the twin).

## 4. Transistor-level paths

OpenSTA ranks paths with Liberty tables made from ideal input ramps, which
leave out the load that a transmission gate or pass network puts on its
driver. The block study therefore simulates, at transistor level from the
extracted cells and the routed wires, the slowest routed path through each of
the pins below, whichever path OpenSTA calls critical.

| Path through | Reason |
|--------------|--------|
| FA_SRPL_X1, a pass input | its sum outputs are latch nodes driven from the inputs |
| MUX2_TG_X1, a data pin | the data input reaches transmission-gate diffusion |
| MUX2_TG_X1, the select pin | the steady data input's driver charges the internal node when S switches |

Each path's simulated delay is held to a stated limit against OpenSTA's, set
with the block. This answers the second case of the second design review
(Design review, Section 3).
