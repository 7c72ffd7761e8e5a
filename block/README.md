# Blocks

The core block and its kit-cell twin will be placed and routed here by
OpenROAD-flow-scripts. Neither is built yet; both are rows of
`signoff/pending`. This page fixes what the block study must measure.

## 1. Transistor-level paths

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
