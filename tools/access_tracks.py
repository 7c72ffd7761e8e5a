#!/usr/bin/env python3
# ============================================================================
# access_tracks.py  --  Metal2 access tracks of each signal pin
# ============================================================================
#
# An access point is a Via1 on a Metal2 track whose Metal1 enclosure lies on
# the pin's own Metal1, whose Metal2 pad keeps M2.b from the Metal2 of other
# nets, and from which a Metal2 run of three wire widths can leave along the
# track, up or down, inside the cell. Spacing is Euclidean, as the kit's deck
# measures M1.b and M2.b, so a shape exactly at the rule is clear.

import argparse
import glob
import json
import math
import os
import sys

import lefread
from lefread import LefError, signal_pins

TRACK_PITCH = 480


# ----------------------------------------------------------------------------
# Rule values
# ----------------------------------------------------------------------------

def json_key(deck):
    """JSON key of a deck rule name, with the Metal2..5 sharing that plafa's rules.rs uses."""
    prefix, _, rest = deck.partition(".")
    if prefix in ("M2", "M3", "M4", "M5"):
        return "Vn_c1" if rest == "c1" else f"Mn_{rest}"
    return f"{prefix}_{rest}" if rest else deck


def default_rule_file():
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    found = sorted(glob.glob(os.path.join(root, "**", "sg13g2_tech_default.json"), recursive=True))
    if not found:
        raise LefError(f"no sg13g2_tech_default.json under {root}")
    return found[0]


class Rules:
    NEEDED = ("grid", "V1.a", "V1.c", "V1.c1", "M1.a", "M1.b", "M2.a", "M2.b", "M2.c", "M2.c1")

    def __init__(self, path):
        try:
            with open(path) as handle:
                table = json.load(handle)["drc_rules"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise LefError(f"{path}: cannot read rule table: {error}")
        self.values = {}
        for deck in self.NEEDED:
            key = json_key(deck)
            try:
                self.values[deck] = round(float(table[key]) * 1000)
            except (KeyError, TypeError, ValueError):
                raise LefError(f"{path}: rule {deck} ({key}) missing or not a number")

        # via footprints as half sizes (x, y), following plafa's route.rs Footprints
        via = self["V1.a"]
        self.via_pad_m1 = (via // 2 + self["V1.c1"], max(half(via + 2 * self["V1.c"]), self["M1.a"] // 2))
        self.via_pad_m2 = (max(half(via + 2 * self["M2.c"]), self["M2.a"] // 2), via // 2 + self["M2.c1"])
        self.m2_half = self["M2.a"] // 2
        self.run = 3 * self["M2.a"]

    def __getitem__(self, deck):
        return self.values[deck]


def half(value):
    return (value + 1) // 2


# ----------------------------------------------------------------------------
# LEF reader
# ----------------------------------------------------------------------------

def read_lef(text, name):
    """Cells of a LEF text, keyed by macro name; every signal pin must have Metal1."""
    cells = lefread.read_lef(text, name)
    for cell in cells.values():
        for pin in signal_pins(cell):
            if not cell.pins[pin]["Metal1"]:
                raise LefError(f"{name}: pin {pin} of {cell.name} has no Metal1")
    return cells


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def box(x, y, half_size):
    return (x - half_size[0], y - half_size[1], x + half_size[0], y + half_size[1])


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def clear(a, b, space):
    """True when a and b are at least space apart, corner to corner."""
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy >= space * space


def near_track(rects, x, reach):
    return [r for r in rects if r[0] < x + reach and r[2] > x - reach]


# ----------------------------------------------------------------------------
# Access points
# ----------------------------------------------------------------------------

def foreign(cell, pin, layer):
    shapes = list(cell.obs[layer])
    for other in cell.order:
        if other != pin:
            shapes += cell.pins[other][layer]
    return shapes


def access_point(x, y, cell, own_m1, blocks_m1, blocks_m2, rules):
    m1_pad = box(x, y, rules.via_pad_m1)
    if not any(overlaps(m1_pad, rect) for rect in own_m1):
        return False
    if not all(clear(m1_pad, rect, rules["M1.b"]) for rect in blocks_m1):
        return False

    m2_pad = box(x, y, rules.via_pad_m2)
    if m2_pad[1] < 0 or m2_pad[3] > cell.height:
        return False
    if not all(clear(m2_pad, rect, rules["M2.b"]) for rect in blocks_m2):
        return False

    # Metal2 run up or down the track
    left, right = x - rules.m2_half, x + rules.m2_half
    runs = []
    if y + rules.run <= cell.height:
        runs.append((left, y, right, y + rules.run))
    if y - rules.run >= 0:
        runs.append((left, y - rules.run, right, y))
    return any(all(clear(run, rect, rules["M2.b"]) for rect in blocks_m2) for run in runs)


def pin_tracks(cell, pin, rules):
    """Metal2 track positions (nm) on which the pin has an access point."""
    grid = rules["grid"]
    reach_m1 = rules.via_pad_m1[0] + rules["M1.b"]
    reach_m2 = rules.via_pad_m2[0] + rules["M2.b"]
    found = []
    for x in range(TRACK_PITCH, cell.width, TRACK_PITCH):
        own_m1 = near_track(cell.pins[pin]["Metal1"], x, rules.via_pad_m1[0])
        if not own_m1:
            continue
        blocks_m1 = near_track(foreign(cell, pin, "Metal1"), x, reach_m1)
        blocks_m2 = near_track(foreign(cell, pin, "Metal2"), x, reach_m2)
        low = max(0, min(r[1] for r in own_m1) - rules.via_pad_m1[1])
        high = min(cell.height, max(r[3] for r in own_m1) + rules.via_pad_m1[1])
        start = math.ceil(low / grid) * grid
        if any(access_point(x, y, cell, own_m1, blocks_m1, blocks_m2, rules)
               for y in range(start, high + 1, grid)):
            found.append(x)
    return found


def cell_tracks(cell, rules):
    return {pin: pin_tracks(cell, pin, rules) for pin in signal_pins(cell)}


def fewest(tracks):
    """Least track count of a cell and the pins that have it."""
    if not tracks:
        return None, []
    least = min(len(xs) for xs in tracks.values())
    return least, [pin for pin, xs in tracks.items() if len(xs) == least]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Count the Metal2 access tracks of every signal pin in cell LEFs.")
    parser.add_argument("lef", nargs="+")
    parser.add_argument("--need", type=int, default=2, help="tracks every pin must have (2)")
    parser.add_argument("--rules", help="kit rule JSON (found under $PDK_ROOT by default)")
    args = parser.parse_args()

    try:
        rules = Rules(args.rules or default_rule_file())
        cells = {}
        for path in args.lef:
            with open(path) as handle:
                cells.update(read_lef(handle.read(), path))
    except (OSError, LefError) as error:
        print(f"access_tracks: {error}", file=sys.stderr)
        return 2

    short = 0
    print(f"{'cell':<14} {'pin':<6} {'tracks':>6}  at x (um)")
    for name, cell in cells.items():
        tracks = cell_tracks(cell, rules)
        for pin, xs in tracks.items():
            mark = "" if len(xs) >= args.need else "  short"
            short += len(xs) < args.need
            at = " ".join(f"{x / 1000:.2f}" for x in xs) or "-"
            print(f"{name:<14} {pin:<6} {len(xs):>6}  {at}{mark}")
        least, pins = fewest(tracks)
        if least is not None:
            print(f"{name:<14} {'fewest':<6} {least:>6}  {' '.join(pins)}")
    print(f"access_tracks: {len(cells)} cells, {short} pins under {args.need} tracks")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
