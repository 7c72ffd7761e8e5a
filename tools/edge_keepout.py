#!/usr/bin/env python3
# ============================================================================
# edge_keepout.py  --  signal metal of a LEF stays clear of the cell sides
# ============================================================================
#
# Two abutted cells that each put a signal wire on their shared side would join
# two nets into one legal shape, which no DRC sees. Every signal pin and
# obstruction rectangle must keep half the layer's spacing rule inside both
# sides. Supply pins span the row by design and are not judged.

import argparse
import sys

import lefread
from lefread import LefError, signal_pins

# half of M1.b and M2.b, in nm
KEEPOUT = {"Metal1": 90, "Metal2": 105}


def read_lef(text, name):
    """Cells of a LEF: {macro: (width, [(layer, rect, owner)])}, owner a pin or 'OBS'; supplies left out."""
    cells = {}
    for macro, cell in lefread.read_lef(text, name).items():
        rects = [(layer, rect, pin) for pin in signal_pins(cell) for layer in lefread.LAYERS for rect in cell.pins[pin][layer]]
        rects += [(layer, rect, "OBS") for layer in lefread.LAYERS for rect in cell.obs[layer]]
        cells[macro] = (cell.width, rects)
    return cells


def violations(cells):
    found = []
    for macro, (width, rects) in sorted(cells.items()):
        for layer, (x0, y0, x1, y1), owner in rects:
            keep = KEEPOUT.get(layer)
            if keep is None:
                raise LefError(f"{macro}: no keep-out known for layer {layer}")
            gap = min(x0, width - x1)
            if gap < keep:
                found.append(f"{macro} {owner} {layer} rect at x {x0 / 1000:.3f}..{x1 / 1000:.3f} um "
                             f"is {gap / 1000:.3f} um from a side, under {keep / 1000:.3f}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lef", nargs="+")
    args = parser.parse_args()
    bad = []
    try:
        for path in args.lef:
            with open(path) as handle:
                bad += violations(read_lef(handle.read(), path))
    except (OSError, LefError) as error:
        print(f"edge_keepout: {error}", file=sys.stderr)
        return 2
    for line in bad:
        print(line)
    print(f"edge_keepout: {len(args.lef)} LEF files, {len(bad)} violations")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
