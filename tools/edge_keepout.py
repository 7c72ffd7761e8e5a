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
import re
import sys

# half of M1.b and M2.b, in nm
KEEPOUT = {"Metal1": 90, "Metal2": 105}


class LefError(Exception):
    pass


def nm(text, where):
    try:
        return round(float(text) * 1000)
    except ValueError:
        raise LefError(f"{where}: not a number: {text}")


def read_lef(text, name):
    """Cells of a LEF: {macro: (width, [(layer, rect, owner)])}, owner a pin or 'OBS'."""
    cells = {}
    macro = width = owner = layer = None
    supply = False
    rects = []
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{name}:{number}"
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        key = words[0]
        if key == "MACRO":
            macro, width, rects = words[1], None, []
        elif macro is None:
            continue
        elif key == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise LefError(f"{where}: cannot read SIZE")
            width = nm(words[1], where)
        elif key == "PIN":
            owner, supply, layer = words[1], False, None
        elif key == "USE":
            supply = words[1] in ("POWER", "GROUND")
        elif key == "OBS":
            owner, supply, layer = "OBS", False, None
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            if owner is None or layer is None or len(words) != 5:
                raise LefError(f"{where}: cannot read RECT")
            if not supply:
                rects.append((layer, tuple(nm(w, where) for w in words[1:]), owner))
        elif key == "END" and len(words) == 2 and words[1] == macro:
            if width is None:
                raise LefError(f"{where}: macro {macro} has no SIZE")
            cells[macro] = (width, rects)
            macro = None
        elif key == "END" and len(words) == 2 and words[1] == owner:
            owner = None
        elif key in ("END", "CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "SITE", "DIRECTION", "PORT", "SHAPE"):
            continue
        else:
            raise LefError(f"{where}: unexpected line: {raw.strip()}")
    if macro is not None:
        raise LefError(f"{name}: macro {macro} has no END")
    if not cells:
        raise LefError(f"{name}: no MACRO")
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
