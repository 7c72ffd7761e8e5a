# ============================================================================
# lefread.py  --  Metal1 and Metal2 of cell LEFs, in integer nm
# ============================================================================

LAYERS = ("Metal1", "Metal2")
PASSIVE_LAYERS = ("Via1",)
SKIPPED_KEYS = ("CLASS", "FOREIGN", "SYMMETRY", "SITE", "DIRECTION", "PORT", "SHAPE", "PROPERTY", "NETEXPR")


class LefError(Exception):
    pass


class Cell:
    def __init__(self, name):
        self.name = name
        self.width = self.height = None
        self.pins = {}          # pin -> {"use": str, "Metal1": [...], "Metal2": [...]}
        self.order = []
        self.obs = {layer: [] for layer in LAYERS}


def nm(text, where):
    try:
        return round(float(text) * 1000)
    except ValueError:
        raise LefError(f"{where}: not a number: {text}")


def read_lef(text, name):
    """Cells of a LEF text, keyed by macro name, in integer nm."""
    cells = {}
    cell = owner = layer = None
    in_properties = False
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{name}:{number}"
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        key = words[0]

        # library header
        if key == "PROPERTYDEFINITIONS":
            in_properties = True
            continue
        if in_properties:
            in_properties = not (key == "END" and words[1:] == ["PROPERTYDEFINITIONS"])
            continue
        if key == "MACRO":
            if cell is not None:
                raise LefError(f"{where}: MACRO inside macro {cell.name}")
            if len(words) != 2:
                raise LefError(f"{where}: cannot read MACRO")
            cell, owner, layer = Cell(words[1]), None, None
            continue
        if cell is None:
            continue

        # macro body
        if key == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise LefError(f"{where}: cannot read SIZE")
            cell.width, cell.height = nm(words[1], where), nm(words[3], where)
        elif key == "ORIGIN":
            if len(words) != 3 or nm(words[1], where) or nm(words[2], where):
                raise LefError(f"{where}: only ORIGIN 0 0 is handled")
        elif key == "PIN":
            if len(words) != 2 or owner is not None:
                raise LefError(f"{where}: cannot read PIN")
            owner, layer = words[1], None
            cell.pins[owner] = {"use": "SIGNAL", "Metal1": [], "Metal2": []}
            cell.order.append(owner)
        elif key == "USE":
            if owner in (None, "OBS") or len(words) != 2:
                raise LefError(f"{where}: USE outside a pin")
            cell.pins[owner]["use"] = words[1]
        elif key == "OBS":
            owner, layer = "OBS", None
        elif key == "LAYER":
            if owner is None or len(words) != 2:
                raise LefError(f"{where}: cannot read LAYER")
            if words[1] not in LAYERS + PASSIVE_LAYERS:
                raise LefError(f"{where}: unknown layer {words[1]}")
            layer = words[1]
        elif key == "RECT":
            if owner is None or layer is None or len(words) != 5:
                raise LefError(f"{where}: cannot read RECT")
            x0, y0, x1, y1 = (nm(word, where) for word in words[1:])
            rect = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
            if layer in PASSIVE_LAYERS:
                continue
            shapes = cell.obs if owner == "OBS" else cell.pins[owner]
            shapes[layer].append(rect)
        elif key == "END" and words[1:] == [cell.name]:
            if cell.width is None:
                raise LefError(f"{where}: macro {cell.name} has no SIZE")
            if owner is not None:
                raise LefError(f"{where}: {owner} of {cell.name} has no END")
            cells[cell.name] = cell
            cell = None
        elif key == "END" and len(words) == 2 and words[1] == owner:
            owner, layer = None, None
        elif key == "END" and len(words) == 1:
            if owner == "OBS":
                owner, layer = None, None
        elif key.startswith("ANTENNA") or key in SKIPPED_KEYS:
            continue
        else:
            raise LefError(f"{where}: unexpected line: {raw.strip()}")

    if cell is not None:
        raise LefError(f"{name}: macro {cell.name} has no END")
    if not cells:
        raise LefError(f"{name}: no MACRO")
    return cells


def signal_pins(cell):
    return [pin for pin in cell.order if cell.pins[pin]["use"] not in ("POWER", "GROUND")]
