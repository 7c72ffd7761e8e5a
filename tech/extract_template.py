# ============================================================================
# extract_template.py  --  row template and tracks from kit cells
# ============================================================================

import argparse
import os
import re
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

SCRIPT = "tech/extract_template.py"
HERE = Path(__file__).resolve().parent

DEFAULT_CELLS = [
    "sg13g2_inv_1",
    "sg13g2_nand2_1",
    "sg13g2_a21o_1",
    "sg13g2_xor2_1",
    "sg13g2_mux2_1",
]

# template key, kit layer name, purpose
LAYER_SPECS = [
    ("Activ",        "Activ",      "drawing"),
    ("GatPoly",      "GatPoly",    "drawing"),
    ("Cont",         "Cont",       "drawing"),
    ("Metal1",       "Metal1",     "drawing"),
    ("Metal1_pin",   "Metal1",     "pin"),
    ("Metal1_label", "Metal1",     "text"),
    ("Via1",         "Via1",       "drawing"),
    ("Metal2",       "Metal2",     "drawing"),
    ("Metal2_pin",   "Metal2",     "pin"),
    ("Metal2_label", "Metal2",     "text"),
    ("pSD",          "pSD",        "drawing"),
    ("NWell",        "NWell",      "drawing"),
    ("prBoundary",   "prBoundary", "boundary"),
]

LEF_HEADERS = {
    "MACRO", "PIN", "PORT", "OBS", "END", "LAYER", "SITE", "VIA", "VIARULE",
    "UNITS", "PROPERTYDEFINITIONS", "NONDEFAULTRULE",
}

COMMENT_COLUMN = 27


class TemplateError(Exception):
    pass


def read_text(path, kind):
    try:
        with open(path, "r", encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError(f"cannot read {kind} file {path}: {error}")


def nanometres(text, where):
    try:
        value = Decimal(text) * 1000
    except InvalidOperation:
        raise TemplateError(f"{where}: '{text}' is not a number")
    if value != value.to_integral_value():
        raise TemplateError(f"{where}: {text} um is not a whole number of nanometres")
    return int(value)


def microns(value):
    text = format(Decimal(value) / 1000, "f")
    return text if "." in text else text + ".0"


# ----------------------------------------------------------------------------
# LEF reading
# ----------------------------------------------------------------------------

class Block:
    def __init__(self, kind, name):
        self.kind = kind
        self.name = name
        self.statements = []
        self.children = []

    def statement(self, key):
        for statement in self.statements:
            if statement[0].upper() == key:
                return statement
        return None

    def blocks(self, kind):
        return [child for child in self.children if child.kind == kind]


def read_lef(path):
    text = read_text(path, "LEF")
    root = Block("LIBRARY", "")
    stack = [root]
    pending = []

    for number, raw in enumerate(text.splitlines(), 1):
        tokens = raw.split("#", 1)[0].replace(";", " ; ").split()
        if not tokens:
            continue

        # a header line opens or closes a block and carries no semicolon
        if not pending and ";" not in tokens and tokens[0].upper() in LEF_HEADERS:
            key = tokens[0].upper()
            if key != "END":
                block = Block(key, tokens[1] if len(tokens) > 1 else "")
                stack[-1].children.append(block)
                stack.append(block)
            elif len(stack) > 1:
                block = stack.pop()
                if len(tokens) > 1 and block.name and tokens[1] != block.name:
                    raise TemplateError(
                        f"LEF file {path} line {number}: END {tokens[1]} closes {block.name}")
            continue

        pending.extend(tokens)
        while ";" in pending:
            end = pending.index(";")
            if end:
                stack[-1].statements.append(pending[:end])
            pending = pending[end + 1:]

    if pending or len(stack) > 1:
        raise TemplateError(f"LEF file {path} ends inside a statement or block")
    return root


def lef_shapes(block, layer, origin, where):
    region = db.Region()
    current = None
    for port in block.blocks("PORT"):
        for statement in port.statements:
            key = statement[0].upper()
            if key == "LAYER":
                current = statement[1]
                continue
            if current != layer or key not in ("RECT", "POLYGON"):
                continue
            values = statement[1:]
            if values and values[0].upper() == "MASK":
                values = values[2:]
            numbers = [nanometres(value, where) for value in values]
            points = [db.Point(numbers[i] + origin[0], numbers[i + 1] + origin[1])
                      for i in range(0, len(numbers), 2)]
            if key == "RECT":
                region.insert(db.Box(points[0], points[1]))
            else:
                region.insert(db.Polygon(points))
    return region.merged()


# ----------------------------------------------------------------------------
# Layer map
# ----------------------------------------------------------------------------

def read_map(path):
    rows = []
    for number, raw in enumerate(read_text(path, "layer map").splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        if len(line) != 4 or not line[2].isdigit() or not line[3].isdigit():
            raise TemplateError(f"layer map {path} line {number}: cannot parse '{raw.strip()}'")
        rows.append((line[0], line[1].split(","), (int(line[2]), int(line[3]))))
    return rows


def read_layer_properties(path):
    text = read_text(path, "layer properties")
    try:
        tree = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise TemplateError(f"cannot parse layer properties file {path}: {error}")

    entries = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = re.search(r"(\d+)/(\d+)", properties.findtext("source") or "")
        if name and source:
            entries.setdefault(name.strip(), (int(source.group(1)), int(source.group(2))))
    return entries


def map_lookup(rows, name, purpose):
    if purpose == "drawing":
        found = {pair for row, types, pair in rows if row == name and "NET" in types}
        if not found:
            found = {pair for row, types, pair in rows if row == name and "VIA" in types}
    elif purpose == "pin":
        found = {pair for row, types, pair in rows
                 if row == name and set(types) == {"PIN", "LEFPIN"}}
    elif purpose == "text":
        found = {pair for row, types, pair in rows if row == "NAME" and types == [f"{name}/PIN"]}
    else:
        found = set()

    if len(found) > 1:
        raise TemplateError(f"layer map gives {name} {purpose} as several layers: {sorted(found)}")
    return found.pop() if found else None


def resolve_layers(map_path, properties_path):
    rows = read_map(map_path)
    properties = read_layer_properties(properties_path)

    # the map wins, the properties fill what it lacks, and both must agree
    layers = {}
    for key, name, purpose in LAYER_SPECS:
        from_map = map_lookup(rows, name, purpose)
        from_properties = properties.get(f"{name}.{purpose}")
        if from_map and from_properties and from_map != from_properties:
            raise TemplateError(
                f"layer {name} {purpose} is {from_map} in {map_path} "
                f"but {from_properties} in {properties_path}")
        pair = from_map or from_properties
        if pair is None:
            raise TemplateError(
                f"layer {name} {purpose} is in neither {map_path} nor {properties_path}")
        layers[key] = pair
    return layers


# ----------------------------------------------------------------------------
# Shape measurement
# ----------------------------------------------------------------------------

def full_bands(region, width):
    """Maximal y intervals over which the region covers x = 0 .. width."""
    levels = sorted({y for edge in region.edges() for y in (edge.p1.y, edge.p2.y)})
    bands = []
    for bottom, top in zip(levels, levels[1:]):
        if not (db.Region(db.Box(0, bottom, width, top)) - region).is_empty():
            continue
        if bands and bands[-1][1] == bottom:
            bands[-1] = (bands[-1][0], top)
        else:
            bands.append((bottom, top))
    return bands


def band_at(region, width, y, what):
    for bottom, top in full_bands(region, width):
        if bottom <= y <= top:
            return (bottom, top)
    raise TemplateError(f"{what}: no shape spans the cell width at y = {y}")


def band_overhang(region, width, band, what):
    """Overhang of a full-width band past the left and right cell edges."""
    bounds = region.bbox()
    strip = (region & db.Region(db.Box(bounds.left, band[0], bounds.right, band[1]))).merged()
    for polygon in strip.each():
        box = polygon.bbox()
        if box.left <= 0 and box.right >= width:
            if not polygon.is_box():
                raise TemplateError(f"{what}: the shape at y {list(band)} is not a rectangle")
            return [-box.left, box.right - width]
    raise TemplateError(f"{what}: no shape spans the cell width at y {list(band)}")


def tie_contacts(contacts, band, what):
    boxes = sorted(polygon.bbox() for polygon in contacts.each()
                   if polygon.is_box() and polygon.bbox().bottom >= band[0]
                   and polygon.bbox().top <= band[1])
    if len(boxes) < 2:
        raise TemplateError(f"{what}: {len(boxes)} contacts in the tie strip, need at least two")

    sizes = {(box.width(), box.height()) for box in boxes}
    heights = {(box.bottom, box.top) for box in boxes}
    if len(sizes) != 1 or len(heights) != 1:
        raise TemplateError(f"{what}: tie contacts differ in size {sorted(sizes)} or y {sorted(heights)}")
    size = sizes.pop()
    if size[0] != size[1]:
        raise TemplateError(f"{what}: tie contacts are {size[0]} x {size[1]}, not square")

    lefts = [box.left for box in boxes]
    pitches = {b - a for a, b in zip(lefts, lefts[1:])}
    if len(pitches) != 1:
        raise TemplateError(f"{what}: tie contact pitch is not uniform: {sorted(pitches)}")
    return {
        "size": size[0],
        "pitch": pitches.pop(),
        "x0": lefts[0],
        "count": len(lefts),
        "y": list(heights.pop()),
    }


# ----------------------------------------------------------------------------
# Cell measurement
# ----------------------------------------------------------------------------

def supply_pin(macro, use, cell):
    pins = [pin for pin in macro.blocks("PIN")
            if (pin.statement("USE") or ["", ""])[1].upper() == use]
    if len(pins) != 1:
        raise TemplateError(f"{cell}: expected one LEF pin with USE {use}, found {len(pins)}")
    return pins[0]


def measure_cell(layout, macro, site, layers, cell):
    values = {}

    # LEF frame
    size = macro.statement("SIZE")
    if size is None or len(size) != 4:
        raise TemplateError(f"{cell}: LEF macro has no SIZE")
    width = nanometres(size[1], f"{cell} SIZE")
    height = nanometres(size[3], f"{cell} SIZE")
    origin_statement = macro.statement("ORIGIN") or ["ORIGIN", "0", "0"]
    origin = [nanometres(value, f"{cell} ORIGIN") for value in origin_statement[1:3]]
    site_statement = macro.statement("SITE")
    values["site.name"] = site_statement[1] if site_statement else None
    if height != site["height"]:
        raise TemplateError(f"{cell}: LEF height {height} is not the site height {site['height']}")
    if width % site["width"]:
        raise TemplateError(f"{cell}: LEF width {width} is not a multiple of the site width {site['width']}")

    # GDS frame from the prBoundary box
    gds_cell = layout.cell(cell)
    scale = round(layout.dbu * 1000)
    boundary_index = layout.find_layer(*layers["prBoundary"])
    if boundary_index is None:
        raise TemplateError(f"{cell}: GDS has no prBoundary layer {layers['prBoundary']}")
    boundary = db.Region(gds_cell.begin_shapes_rec(boundary_index)).merged()
    if boundary.count() != 1 or not boundary[0].is_box():
        raise TemplateError(f"{cell}: prBoundary is not a single rectangle")
    frame = boundary.bbox()
    values["boundary.y"] = [frame.bottom * scale, frame.top * scale]
    if (frame.width() * scale, frame.height() * scale) != (width, height):
        raise TemplateError(
            f"{cell}: GDS prBoundary is {frame.width() * scale} x {frame.height() * scale}, "
            f"LEF SIZE is {width} x {height}")
    shift = db.ICplxTrans(scale, 0, False, -frame.left * scale, -frame.bottom * scale)

    def region(key):
        index = layout.find_layer(*layers[key])
        if index is None:
            return db.Region()
        return db.Region(gds_cell.begin_shapes_rec(index)).transformed(shift).merged()

    # pin labels
    labels = set()
    label_index = layout.find_layer(*layers["Metal1_label"])
    if label_index is not None:
        shapes = gds_cell.begin_shapes_rec(label_index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                labels.add(shapes.shape().text_string)
            shapes.next()

    # rails from GDS drawing, GDS pins and LEF pins
    metal = region("Metal1")
    metal_pins = region("Metal1_pin")
    for rail, use, y in (("vss", "GROUND", 0), ("vdd", "POWER", height)):
        pin = supply_pin(macro, use, cell)
        drawn = band_at(metal, width, y, f"{cell} Metal1 {pin.name}")
        pinned = band_at(metal_pins, width, y, f"{cell} Metal1 pin {pin.name}")
        lef = band_at(lef_shapes(pin, "Metal1", origin, f"{cell} {pin.name}"), width, y,
                      f"{cell} LEF pin {pin.name}")
        if not drawn == pinned == lef:
            raise TemplateError(
                f"{cell}: {pin.name} rail y is {list(drawn)} in GDS Metal1, "
                f"{list(pinned)} in GDS Metal1 pin and {list(lef)} in the LEF")
        values[f"rails.{rail}"] = list(drawn)

        if pin.name not in labels:
            raise TemplateError(f"{cell}: no {pin.name} label on Metal1 label layer {layers['Metal1_label']}")

    # tie strips and contacts
    active = region("Activ")
    contacts = region("Cont")
    ties = {}
    for rail, y in (("vss", 0), ("vdd", height)):
        band = band_at(active, width, y, f"{cell} Activ tie at {rail.upper()}")
        values[f"tie.{rail}_activ"] = list(band)
        values[f"tie.activ_x.{rail}"] = band_overhang(active, width, band, f"{cell} Activ tie")
        ties[rail] = tie_contacts(contacts, band, f"{cell} {rail.upper()} tie")
        values[f"tie.{rail}_contact"] = ties[rail]["y"]

    if values["tie.activ_x.vss"] != values["tie.activ_x.vdd"]:
        raise TemplateError(
            f"{cell}: tie Activ x overhang is {values['tie.activ_x.vss']} at VSS "
            f"but {values['tie.activ_x.vdd']} at VDD")
    values["tie.activ_x"] = values.pop("tie.activ_x.vss")
    del values["tie.activ_x.vdd"]

    for field in ("size", "pitch", "x0", "count"):
        if ties["vss"][field] != ties["vdd"][field]:
            raise TemplateError(
                f"{cell}: tie contact {field} is {ties['vss'][field]} at VSS "
                f"but {ties['vdd'][field]} at VDD")
    tie = ties["vss"]
    if tie["pitch"] != site["width"] or tie["count"] * tie["pitch"] != width:
        raise TemplateError(
            f"{cell}: {tie['count']} tie contacts at pitch {tie['pitch']} in a cell {width} wide, "
            f"expected one per {site['width']} site")
    values["tie.contact"] = tie["size"]
    values["tie.contact_pitch"] = tie["pitch"]
    values["tie.contact_x0"] = tie["x0"]

    # NWell over the VDD side
    well = region("NWell")
    band = band_at(well, width, height, f"{cell} NWell")
    overhang = band_overhang(well, width, band, f"{cell} NWell")
    if overhang[0] != overhang[1]:
        raise TemplateError(f"{cell}: NWell overhangs the left edge by {overhang[0]}, the right by {overhang[1]}")
    values["nwell.y"] = list(band)
    values["nwell.x_overhang"] = overhang[0]

    # pSD over the VSS tie and the PMOS row
    implant = region("pSD")
    bands = full_bands(implant, width)
    tie_band = band_at(implant, width, 0, f"{cell} pSD tie")
    others = [band for band in bands if band != tie_band]
    if len(others) != 1:
        raise TemplateError(f"{cell}: expected one full-width pSD strip besides the tie, found {others}")
    overhangs = band_overhang(implant, width, tie_band, f"{cell} pSD") + \
        band_overhang(implant, width, others[0], f"{cell} pSD")
    if len(set(overhangs)) != 1:
        raise TemplateError(f"{cell}: pSD overhangs differ: {overhangs}")
    values["psd.pmos_y"] = list(others[0])
    values["psd.tie_y"] = list(tie_band)
    values["psd.x_overhang"] = overhangs[0]

    # widest channel of each strip: gate over diffusion, PMOS under the NWell
    gates = (active & region("GatPoly")).merged()
    widths = {"nmos": [], "pmos": []}
    for gate in gates.each():
        box = gate.bbox()
        if not gate.is_box() or box.height() < box.width():
            raise TemplateError(f"{cell}: a gate at {box} is not a vertical gate line over diffusion")
        strip = "pmos" if not (well & db.Region(box)).is_empty() else "nmos"
        widths[strip].append(box.height())
    for strip, found in widths.items():
        if not found:
            raise TemplateError(f"{cell}: no {strip.upper()} gate over diffusion")
        values[f"devices.{strip}_width"] = max(found)
    return values


def measure(args, layers):
    stdcell = read_lef(args.lef)
    macros = {macro.name: macro for macro in stdcell.blocks("MACRO")}
    sites = {block.name: block for block in stdcell.blocks("SITE")}

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        raise TemplateError(f"cannot read GDS file {args.gds}: {error}")
    if abs(layout.dbu * 1000 - round(layout.dbu * 1000)) > 1e-9:
        raise TemplateError(f"GDS file {args.gds}: database unit {layout.dbu} um is not whole nanometres")

    for cell in args.cells:
        if cell not in macros:
            raise TemplateError(f"cell {cell} is not in LEF file {args.lef}")
        if not layout.has_cell(cell):
            raise TemplateError(f"cell {cell} is not in GDS file {args.gds}")

    # the site named by the first cell, checked against the others below
    named = (macros[args.cells[0]].statement("SITE") or [None, None])[1]
    if named not in sites:
        raise TemplateError(f"{args.cells[0]}: site {named} is not defined in {args.lef}")
    size = sites[named].statement("SIZE")
    if size is None or len(size) != 4:
        raise TemplateError(f"site {named} in {args.lef} has no SIZE")
    site = {
        "name": named,
        "width": nanometres(size[1], f"SITE {named} SIZE"),
        "height": nanometres(size[3], f"SITE {named} SIZE"),
    }

    measured = {cell: measure_cell(layout, macros[cell], site, layers, cell) for cell in args.cells}

    # every cell must agree with every other
    problems = []
    reference = args.cells[0]
    for key, value in measured[reference].items():
        for cell in args.cells[1:]:
            if measured[cell][key] != value:
                problems.append(
                    f"{key} disagrees: {reference} gives {value}, {cell} gives {measured[cell][key]}")
    if problems:
        raise TemplateError("\n".join(problems))

    values = dict(measured[reference])
    values["site.width"] = site["width"]
    values["site.height"] = site["height"]
    return values


# ----------------------------------------------------------------------------
# Tech LEF routing layers
# ----------------------------------------------------------------------------

def routing_layers(path):
    tech = read_lef(path)
    layers = []
    for block in tech.blocks("LAYER"):
        kind = block.statement("TYPE")
        if not kind or kind[1].upper() != "ROUTING":
            continue
        entry = {"name": block.name}
        for field in ("DIRECTION", "PITCH", "OFFSET", "WIDTH"):
            statement = block.statement(field)
            if statement is None:
                if field == "OFFSET":
                    statement = [field, "0"]
                else:
                    raise TemplateError(f"tech LEF {path}: layer {block.name} has no {field}")
            if field == "DIRECTION":
                entry["direction"] = statement[1].upper()
            else:
                numbers = [nanometres(value, f"{path} {block.name} {field}") for value in statement[1:3]]
                entry[field.lower()] = numbers if len(numbers) == 2 else numbers * 2
        layers.append(entry)
    if not layers:
        raise TemplateError(f"tech LEF {path} has no routing layers")
    return layers


# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(str(item) for item in value) + "]"
    return str(value)


def template_text(values, routing, layers, cells):
    by_name = {entry["name"]: entry for entry in routing}
    for name in ("Metal1", "Metal2"):
        if name not in by_name:
            raise TemplateError(f"tech LEF has no routing layer {name}")

    lines = [
        ("# Generated by tech/extract_template.py from the kit's sg13g2_stdcell LEF and GDS. Do not edit.", None),
        ("# Cells measured: " + " ".join(cells), None),
        ("[site]", None),
        (f'name = "{values["site.name"]}"', "from the stdcell LEF SITE"),
        (f"width = {values['site.width']}", None),
        (f"height = {values['site.height']}", None),
        ("[rails]", "Metal1 rail y extents (from GDS Metal1 and the LEF VDD/VSS pins)"),
        (f"vss = {toml_value(values['rails.vss'])}", None),
        (f"vdd = {toml_value(values['rails.vdd'])}", None),
        ("[tie]", "the tie diffusion strip under each rail and its contacts"),
        (f"vss_activ = {toml_value(values['tie.vss_activ'])}", "Activ y extents under VSS"),
        (f"vdd_activ = {toml_value(values['tie.vdd_activ'])}", None),
        (f"activ_x = {toml_value(values['tie.activ_x'])}",
         "Activ x overhang past the left and the right edge (0 = flush, positive = outside)"),
        (f"contact = {values['tie.contact']}", "Cont size"),
        (f"contact_pitch = {values['tie.contact_pitch']}", "contacts on every site"),
        (f"contact_x0 = {values['tie.contact_x0']}", "left edge of the first contact, from the cell's left edge"),
        (f"vss_contact = {toml_value(values['tie.vss_contact'])}", "contact y extents"),
        (f"vdd_contact = {toml_value(values['tie.vdd_contact'])}", None),
        ("[nwell]", None),
        (f"y = {toml_value(values['nwell.y'])}", None),
        (f"x_overhang = {values['nwell.x_overhang']}", "past each side"),
        ("[psd]", None),
        (f"pmos_y = {toml_value(values['psd.pmos_y'])}", None),
        (f"tie_y = {toml_value(values['psd.tie_y'])}", None),
        (f"x_overhang = {values['psd.x_overhang']}", None),
        ("[devices]", "widest channel of each strip, the kit's X1 strength"),
        (f"nmos_width = {values['devices.nmos_width']}", None),
        (f"pmos_width = {values['devices.pmos_width']}", None),
        ("[boundary]", None),
        ('layer = "prBoundary"', None),
        (f"y = {toml_value(values['boundary.y'])}", None),
        ("[tracks]", "from the tech LEF"),
    ]
    for index, name in ((1, "Metal1"), (2, "Metal2")):
        entry = by_name[name]
        lines += [
            (f'metal{index}_direction = "{entry["direction"]}"', None),
            (f"metal{index}_pitch = {pitch_of(entry, 'pitch')}", None),
            (f"metal{index}_offset = {pitch_of(entry, 'offset')}", None),
            (f"metal{index}_width = {entry['width'][0]}", None),
        ]
    lines.append(("[layers]", "[layer, datatype] from the kit's layer map"))
    for key, _, _ in LAYER_SPECS:
        lines.append((f"{key} = {toml_value(layers[key])}", None))

    text = []
    for line, comment in lines:
        if comment:
            line = line.ljust(COMMENT_COLUMN - 1) + " # " + comment
        text.append(line)
    return "\n".join(text) + "\n"


def pitch_of(entry, field):
    # The template keeps one value per layer, so take the one across the preferred direction.
    x_value, y_value = entry[field]
    return y_value if entry["direction"] == "HORIZONTAL" else x_value


def tracks_text(routing):
    lines = ["# Generated by tech/extract_template.py from the kit's sg13g2_tech LEF. Do not edit."]
    for entry in routing:
        lines.append(
            f"make_tracks {entry['name']}"
            f" -x_offset {microns(entry['offset'][0])} -x_pitch {microns(entry['pitch'][0])}"
            f" -y_offset {microns(entry['offset'][1])} -y_pitch {microns(entry['pitch'][1])}")
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    if not os.path.isdir(folder):
        raise TemplateError(f"output folder {folder} does not exist")
    handle, temporary = tempfile.mkstemp(dir=folder, prefix="." + os.path.basename(path) + ".")
    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parse_arguments(argv):
    kit = os.environ.get("PDK_ROOT")
    kit = os.path.join(kit, "ihp-sg13g2") if kit else None

    def default(*parts):
        return os.path.join(kit, *parts) if kit else None

    parser = argparse.ArgumentParser(prog=SCRIPT, description="Measure the SG13G2 row template.")
    parser.add_argument("--lef", default=default("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"))
    parser.add_argument("--tech-lef", default=default("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef"))
    parser.add_argument("--gds", default=default("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))
    parser.add_argument("--layer-map", default=default("libs.tech", "klayout", "tech", "sg13g2.map"))
    parser.add_argument("--layer-props", default=default("libs.tech", "klayout", "tech", "sg13g2.lyp"))
    parser.add_argument("--cells", nargs="+", default=DEFAULT_CELLS)
    parser.add_argument("--out", default=str(HERE / "sg13g2_template.toml"))
    parser.add_argument("--tracks-out", default=str(HERE / "make_tracks.tcl"))
    return parser.parse_args(argv)


def run(args):
    inputs = [
        ("--lef", args.lef, "LEF"),
        ("--tech-lef", args.tech_lef, "tech LEF"),
        ("--gds", args.gds, "GDS"),
        ("--layer-map", args.layer_map, "layer map"),
        ("--layer-props", args.layer_props, "layer properties"),
    ]
    for option, path, kind in inputs:
        if path is None:
            raise TemplateError(f"PDK_ROOT is not set and {option} was not given")
        try:
            with open(path, "rb"):
                pass
        except OSError as error:
            raise TemplateError(f"cannot read {kind} file {path}: {error.strerror}")
    if len(set(args.cells)) != len(args.cells):
        raise TemplateError("--cells names a cell twice")

    layers = resolve_layers(args.layer_map, args.layer_props)
    values = measure(args, layers)
    routing = routing_layers(args.tech_lef)

    template = template_text(values, routing, layers, args.cells)
    tracks = tracks_text(routing)
    write_atomic(args.out, template)
    write_atomic(args.tracks_out, tracks)


def main(argv=None):
    args = parse_arguments(argv)
    try:
        run(args)
    except TemplateError as error:
        for line in str(error).splitlines():
            print(f"{SCRIPT}: error: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
