#!/usr/bin/env python3
# ============================================================================
# row_set_variant.py  --  a cell's description and CDL in the other row set
# ============================================================================
#
# The strip limits of the cell's own set come from the row-set line its build
# prints first. A device at its strip's limit takes the width of the target
# set (the kit's X1 widths of the template for the second set), every other
# device keeps its own. The description's [[unproved]] cuts name placements
# of the own set, and a cut the build never meets fails it, so they are left
# out of the variant with the comment block above each.

import argparse
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import generation_report as gen  # noqa: E402

TOOL = "tools/row_set_variant.py"
OTHER = {"first": "second", "second": "first"}

DEVICE = re.compile(r"(M[^\s=]+)((?:\s+[^\s=]+){4})\s+([^\s=]+)((?:\s+\S+=\S+)+)\s*$", re.IGNORECASE)
WIDTH = re.compile(r"(\bw=)(\d+(?:\.\d+)?)(n|u)\b", re.IGNORECASE)
ROW_SET_KEY = re.compile(r'^(\s*row_set\s*=\s*)"(first|second)"(.*)$')
TABLE_HEADER = re.compile(r"^\s*\[")


class VariantError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def strip_limits(log_text, cell, log_name="log"):
    """(set, NMOS limit, PMOS limit) from the cell's row-set line, as the generation report reads it."""
    for line in log_text.splitlines():
        plafa = gen.PLAFA_LINE.fullmatch(line.strip())
        match = gen.ROW_SET.fullmatch(plafa[2]) if plafa and plafa[1] == cell else None
        if match:
            return match[1], int(match[5]), int(match[6])
    raise VariantError(f"{log_name}: no row-set line of {cell}")


def kit_widths(template_text, template_name="template"):
    try:
        devices = tomllib.loads(template_text)["devices"]
        return int(devices["nmos_width"]), int(devices["pmos_width"])
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise VariantError(f"{template_name}: no [devices] nmos_width and pmos_width ({error})") from error


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------

def variant_description(text, target, name="description"):
    lines = text.splitlines(keepends=True)
    out = []
    switched = 0
    skipping = False
    for line in lines:
        if TABLE_HEADER.match(line):
            skipping = line.strip() == "[[unproved]]"
            if skipping:
                # comment block directly above the cut
                while out and out[-1].lstrip().startswith("#"):
                    out.pop()
                continue
        if skipping:
            continue
        match = ROW_SET_KEY.match(line.rstrip("\n"))
        if match:
            # the trailing comment keeps its column where the blanks allow
            rest = match.group(3)
            shift = len(target) - len(match.group(2))
            blanks = len(rest) - len(rest.lstrip(" "))
            if shift > 0 and rest.strip():
                rest = " " * max(1, blanks - shift) + rest.lstrip(" ")
            elif shift < 0 and rest.strip():
                rest = " " * (blanks - shift) + rest.lstrip(" ")
            line = f'{match.group(1)}"{target}"{rest}\n'
            switched += 1
        out.append(line)
    if switched != 1:
        raise VariantError(f"{name}: {switched} row_set keys at the top level, one expected")
    new = "".join(out)
    while "\n\n\n" in new:
        new = new.replace("\n\n\n", "\n\n")

    # every key but row_set and unproved kept
    before = tomllib.loads(text)
    after = tomllib.loads(new)
    before.pop("unproved", None)
    before["row_set"] = target
    if before != after:
        raise VariantError(f"{name}: the variant changes more than row_set and [[unproved]]")
    return new


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def width_nm(value, unit):
    return round(float(value) * (1000 if unit.lower() == "u" else 1))


def variant_cdl(text, limits, widths, name="cdl"):
    """The CDL with every device at its strip's limit widened; also the list of (device, old, new)."""
    out = []
    moved = []
    for number, line in enumerate(text.splitlines(keepends=True), 1):
        card = line.strip()
        if not card or card.startswith("*") or card.upper().startswith((".SUBCKT", ".ENDS")):
            out.append(line)
            continue
        device = DEVICE.match(card)
        if not device:
            raise VariantError(f"{name}:{number}: not a device line: {card}")
        model = device.group(3).lower()
        if model.endswith("nmos"):
            strip = "nmos"
        elif model.endswith("pmos"):
            strip = "pmos"
        else:
            raise VariantError(f"{name}:{number}: model {device.group(3)} is neither NMOS nor PMOS")
        found = WIDTH.findall(device.group(4))
        if len(found) != 1:
            raise VariantError(f"{name}:{number}: {device.group(1)} needs exactly one w= in nm or um")
        width = width_nm(found[0][1], found[0][2])
        if width > limits[strip]:
            raise VariantError(f"{name}:{number}: {device.group(1)} is {width} nm wide, over its strip's "
                               f"{limits[strip]} nm")
        if width == limits[strip]:
            line = WIDTH.sub(lambda m: f"{m.group(1)}{widths[strip]}n", line, count=1)
            moved.append((device.group(1), width, widths[strip]))
        out.append(line)
    return "".join(out), moved


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="a cell's variant in the other row set")
    parser.add_argument("cell")
    parser.add_argument("--cells", type=Path, default=Path("cells"), help="folder of the cell's description and CDL")
    parser.add_argument("--log", type=Path, required=True, help="the cell's build log in its own set")
    parser.add_argument("--template", type=Path, default=Path("tech/sg13g2_template.toml"))
    parser.add_argument("--nmos", type=int, help="NMOS width of the target set, nm (the first set has no kit width)")
    parser.add_argument("--pmos", type=int, help="PMOS width of the target set, nm")
    parser.add_argument("--out", type=Path, required=True, help="cells folder the variant is written into")
    args = parser.parse_args(argv)

    try:
        description_path = args.cells / f"{args.cell}.toml"
        cdl_path = args.cells / f"{args.cell}.cdl"
        description = description_path.read_text()
        own = tomllib.loads(description).get("row_set")
        if own not in OTHER:
            raise VariantError(f"{description_path}: row_set is {own!r}, not first or second")
        log_set, nmos_limit, pmos_limit = strip_limits(args.log.read_text(), args.cell, str(args.log))
        if log_set != own:
            raise VariantError(f"{args.log}: built in the {log_set} set, the description names the {own}")
        target = OTHER[own]
        if args.nmos and args.pmos:
            widths = {"nmos": args.nmos, "pmos": args.pmos}
        elif target == "second":
            nmos, pmos = kit_widths(args.template.read_text(), str(args.template))
            widths = {"nmos": nmos, "pmos": pmos}
        else:
            raise VariantError("the first set's widths are not in the template; give --nmos and --pmos")

        new_description = variant_description(description, target, str(description_path))
        new_cdl, moved = variant_cdl(cdl_path.read_text(), {"nmos": nmos_limit, "pmos": pmos_limit}, widths,
                                     str(cdl_path))
    except (OSError, VariantError, tomllib.TOMLDecodeError) as error:
        print(f"row_set_variant: {error}", file=sys.stderr)
        return 1

    stamp = f"variant in the {target} row set, written by {TOOL} from {args.cell} in the {own} set"
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / f"{args.cell}.toml").write_text(f"# {stamp}\n{new_description}")
    (args.out / f"{args.cell}.cdl").write_text(f"* {stamp}\n{new_cdl}")
    listed = ", ".join(f"{d} {a}n to {b}n" for d, a, b in moved) or "none"
    print(f"{args.cell}: {own} to {target} set (strip limits NMOS {nmos_limit} nm, PMOS {pmos_limit} nm); "
          f"devices widened: {listed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
