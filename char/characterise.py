# ============================================================================
# characterise.py  --  ngspice characterisation of extracted cells
# ============================================================================

import argparse
import json
import re
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cellfunc                                   # noqa: E402
import spice                                      # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Table grid: the kit's 7x7 index less one inner point each, so that both
# bends at the small end are kept (ns, pF).
SLEWS = [0.0186, 0.0966, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.0648, 0.108, 0.18, 0.3]
CENTRE = (2, 2)

# slew thresholds of the kit: an ideal ramp spans its 20-80% time / 0.6
SLEW_SPAN = 0.6
LOW, HIGH, MIDDLE = 0.2, 0.8, 0.5

# one pulse an instance: first edge at START, second at START + WINDOW
START_NS = 0.2
WINDOW_NS = 25.0
SETTLED = 0.02            # share of the supply an output may lie off its rail when settled
CAP_SLEW = SLEWS[1]
LEAK_NS = 5.0


# ngspice processes at once, set from --jobs
SLOTS = threading.Semaphore(1)


class CharError(Exception):
    pass


def ramp_ns(slew):
    return slew / SLEW_SPAN


def level(value, vdd):
    return vdd if value else 0.0


def pwl(start_value, vdd, slew, start=START_NS, window=WINDOW_NS):
    """A pulse: away from start_value at start, back at start + window."""
    low, high = level(start_value, vdd), level(1 - start_value, vdd)
    span = ramp_ns(slew)
    points = [(0, low), (start, low), (start + span, high), (start + window, high),
              (start + window + span, low)]
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def instance(cell, tag, nodes):
    """One instance with its own supply; nodes maps pin -> node name."""
    ports = []
    for port in cell.ports:
        if port == "VDD":
            ports.append(f"vdd_{tag}")
        elif port == "VSS":
            ports.append("0")
        else:
            ports.append(nodes[port])
    return [f"vdd_{tag} vdd_{tag} 0 {{vdd}}", f"x_{tag} {' '.join(ports)} {cell.name}"]


def stimulus(cell, tag, related, partners, state, slew, vdd, loaded=None, load=None):
    """One instance: the related pin and its partners pulse from low, side pins hold.

    The measured output carries the load of the point and every other output the least load of
    the tables: outputs that a latch ties together, as FA_SRPL_X1's S and S_N, or that a pass
    input charges, slow each other by the load the other one carries, and the supplies charge
    every loaded output, so a heavier load elsewhere would enter the measured one's delay and
    energy."""
    lines, nodes = [], {}
    for pin in cell.inputs:
        node = f"{pin.lower()}_{tag}"
        nodes[pin] = node
        if pin == related:
            lines.append(f"v{node} {node} 0 {pwl(0, vdd, slew)}")
        elif pin in partners:
            lines.append(f"v{node} {node} 0 {pwl(int(partners[pin]), vdd, slew)}")
        else:
            lines.append(f"v{node} {node} 0 {level(state[pin], vdd):g}")
    for output in cell.outputs:
        nodes[output] = f"{output.lower()}_{tag}"
    lines += instance(cell, tag, nodes)
    for output in cell.outputs:
        capacitance = load if output == loaded else LOADS[0]
        lines.append(f"cl_{output.lower()}_{tag} {nodes[output]} 0 {capacitance:g}p")
    return lines, nodes


# ----------------------------------------------------------------------------
# Edges and their measurements
# ----------------------------------------------------------------------------

def output_edges(arc):
    """The output edge in the first and second window of a pulse that starts low."""
    if arc.sense == "positive_unate":
        return ("rise", "fall")
    return ("fall", "rise")


def edge_measures(tag, node, window_index, edge, vdd):
    """Crossing times of the output's last transition inside one window, its charge and settling."""
    start = START_NS + window_index * WINDOW_NS
    stop = start + WINDOW_NS
    direction = "RISE" if edge == "rise" else "FALL"
    lines, names = [], []
    for share in (LOW, MIDDLE, HIGH):
        name = f"t{int(share * 100)}_{window_index}_{tag}"
        lines.append(f".meas tran {name} when v({node})={share * vdd:.6g} {direction}=LAST "
                     f"from={start:.6g}n to={stop:.6g}n")
        names.append(name)
    charge = f"q_{window_index}_{tag}"
    lines.append(f".meas tran {charge} integ i(vdd_{tag}) from={start:.6g}n to={stop - 0.05:.6g}n")
    settle = f"v_{window_index}_{tag}"
    lines.append(f".meas tran {settle} find v({node}) at={stop - 0.05:.6g}n")
    leak = f"i_{window_index}_{tag}"
    lines.append(f".meas tran {leak} find i(vdd_{tag}) at={stop - 0.05:.6g}n")
    names += [charge, settle, leak]
    return lines, names


def edge_result(values, tag, window_index, edge, slew, load, vdd, leak_before):
    """Delay, slew and internal energy of one output edge (ns, pJ)."""
    start = START_NS + window_index * WINDOW_NS
    settled = values[f"v_{window_index}_{tag}"]
    target = vdd if edge == "rise" else 0.0
    if abs(settled - target) > SETTLED * vdd:
        raise CharError(f"{tag}: output at {settled:.4g} V at the end of window {window_index}, "
                        f"not settled at {target:g} V")
    cross = {share: values[f"t{int(share * 100)}_{window_index}_{tag}"] * 1e9
             for share in (LOW, MIDDLE, HIGH)}
    input_middle = start + ramp_ns(slew) * MIDDLE
    delay = cross[MIDDLE] - input_middle
    transition = (cross[HIGH] - cross[LOW]) if edge == "rise" else (cross[LOW] - cross[HIGH])
    if transition <= 0:
        raise CharError(f"{tag}: output {edge} crossed its thresholds out of order")
    leak_after = values[f"i_{window_index}_{tag}"]
    span_s = (WINDOW_NS - 0.05) * 1e-9
    drawn = -values[f"q_{window_index}_{tag}"]
    leakage_charge = -0.5 * (leak_before + leak_after) * span_s
    energy = (drawn - leakage_charge) * vdd
    if edge == "rise":
        energy -= load * 1e-12 * vdd * vdd
    return {"delay": delay, "slew": transition, "energy": energy * 1e12}


def arc_points(cell, arc, state, points, vdd, prefix):
    """Deck lines and measure names for instances at (slew, load) points of one state."""
    lines, expected, tags = [], [], []
    for slew_index, load_index in points:
        tag = f"{prefix}{slew_index}{load_index}"
        slew, load = SLEWS[slew_index], LOADS[load_index]
        body, nodes = stimulus(cell, tag, arc.related, arc.partners, state, slew, vdd, arc.output, load)
        node = nodes[arc.output]
        lines += body
        leak = f"i_pre_{tag}"
        lines.append(f".meas tran {leak} find i(vdd_{tag}) at={START_NS * 0.5:.6g}n")
        expected.append(leak)
        for window_index, edge in enumerate(output_edges(arc)):
            measures, names = edge_measures(tag, node, window_index, edge, vdd)
            lines += measures
            expected += names
        tags.append((tag, slew_index, load_index))
    return lines, expected, tags


def point_results(values, arc, tag, slew_index, load_index, vdd):
    slew, load = SLEWS[slew_index], LOADS[load_index]
    result, leak = {}, values[f"i_pre_{tag}"]
    for window_index, edge in enumerate(output_edges(arc)):
        result[edge] = edge_result(values, tag, window_index, edge, slew, load, vdd, leak)
        leak = values[f"i_{window_index}_{tag}"]
    return result


def switching_outputs(cell, arc, state):
    """Outputs that change when the related pin and its partners switch in this side state."""
    low = dict(state, **{arc.related: 0}, **{p: int(inv) for p, inv in arc.partners.items()})
    high = dict(state, **{arc.related: 1}, **{p: int(not inv) for p, inv in arc.partners.items()})
    count = sum(cellfunc.evaluate(tree, low) != cellfunc.evaluate(tree, high) for tree in cell.functions.values())
    if count == 0:
        raise CharError(f"{cell.name}: no output switches for arc {arc.key} in state {state_name(state)}")
    return count


def transient(stop_ns):
    return f".tran {spice.STEP_CEILING_NS:g}n {stop_ns:.6g}n"


# ----------------------------------------------------------------------------
# Side state screening
# ----------------------------------------------------------------------------

def slowest(candidates):
    """The candidate with the largest delay; the first of equals wins."""
    if not candidates:
        raise CharError("no side state to choose from")
    best = None
    for state, delay in candidates:
        if best is None or delay > best[1]:
            best = (state, delay)
    return best[0]


def state_name(state):
    return "".join(f"{pin}{value}" for pin, value in state.items()) or "none"


# ----------------------------------------------------------------------------
# One cell at one corner
# ----------------------------------------------------------------------------

class Job:
    def __init__(self, cell, corner, netlist, folder, area):
        self.cell, self.corner, self.netlist, self.folder, self.area = cell, corner, netlist, folder, area
        self.costs = []

    def deck(self, name, lines, expected, stop_ns):
        title = f"{self.cell.name} {name} {self.corner.name}"
        full = spice.header(title, self.corner, self.netlist)
        full += [f".param vdd={self.corner.vdd:g}"] + lines + [transient(stop_ns)]
        with SLOTS:
            result = spice.run(full, self.folder / name, expected)
        self.costs.append({"deck": name, "wall_s": round(result.wall, 2), "core_s": round(result.core, 2)})
        return result.values

    def screen(self, arcs):
        lines, expected, index = [], [], []
        vdd = self.corner.vdd
        for arc_number, arc in enumerate(arcs):
            for state_number, state in enumerate(arc.states):
                prefix = f"s{arc_number}_{state_number}_"
                body, names, tags = arc_points(self.cell, arc, state, [CENTRE], vdd, prefix)
                lines += body
                expected += names
                index.append((arc, state, tags[0]))
        values = self.deck("screen", lines, expected, START_NS + 2 * WINDOW_NS)
        choice = {}
        for arc in arcs:
            measured = [(state, point_results(values, arc, tag, s, l, vdd))
                        for a, state, (tag, s, l) in index if a is arc]
            choice[arc.key] = {
                edge: slowest([(state, result[edge]["delay"]) for state, result in measured])
                for edge in ("rise", "fall")}
            choice[arc.key]["screen"] = [
                {"state": state_name(state), "rise_ns": result["rise"]["delay"],
                 "fall_ns": result["fall"]["delay"]} for state, result in measured]
        return choice

    def grid(self, arc, states):
        points = [(s, l) for s in range(len(SLEWS)) for l in range(len(LOADS))]
        vdd = self.corner.vdd
        groups = [("rise", states["rise"]), ("fall", states["fall"])]
        if states["rise"] == states["fall"]:
            groups = [("both", states["rise"])]
        lines, expected, parts = [], [], []
        for group_number, (edges, state) in enumerate(groups):
            body, names, tags = arc_points(self.cell, arc, state, points, vdd, f"g{group_number}_")
            lines += body
            expected += names
            parts.append((edges, tags))
        values = self.deck(f"arc_{arc.key}", lines, expected, START_NS + 2 * WINDOW_NS)
        tables = {}
        for (edges, tags), (_, state) in zip(parts, groups):
            # each arc takes the whole energy of its event, as the sign-off's arcs check reads it,
            # though an event that switches two outputs is then in both arcs
            switching_outputs(self.cell, arc, state)
            for tag, slew_index, load_index in tags:
                result = point_results(values, arc, tag, slew_index, load_index, vdd)
                for edge in ("rise", "fall"):
                    if edges not in ("both", edge):
                        continue
                    for quantity in ("delay", "slew", "energy"):
                        table = tables.setdefault(f"{edge}_{quantity}",
                                                  [[None] * len(LOADS) for _ in SLEWS])
                        table[slew_index][load_index] = result[edge][quantity]
        return tables

    def capacitance(self):
        """Charge drawn from each input's ramp over the swing, in every legal side state."""
        vdd = self.corner.vdd
        lines, expected, index = [], [], []
        for pin_number, pin in enumerate(self.cell.inputs):
            partners = self.cell.partners(pin)
            seen = set()
            for state in self.cell.states():
                if state[pin] != 0:
                    continue
                side = tuple((p, v) for p, v in state.items() if p != pin and p not in partners)
                if side in seen:
                    continue
                seen.add(side)
                tag = f"c{pin_number}_{len(seen)}"
                body, nodes = stimulus(self.cell, tag, pin, partners, state, CAP_SLEW, vdd)
                lines += body
                for window_index in (0, 1):
                    start = START_NS + window_index * WINDOW_NS
                    name = f"q{window_index}_{tag}"
                    lines.append(f".meas tran {name} integ i(v{nodes[pin]}) "
                                 f"from={start:.6g}n to={start + WINDOW_NS - 0.05:.6g}n")
                    expected.append(name)
                index.append((pin, dict(side), tag))
        values = self.deck("capacitance", lines, expected, START_NS + 2 * WINDOW_NS)
        result = {}
        for pin, side, tag in index:
            # the source's current flows into its positive node: charge into the pin is its negative
            rise = -values[f"q0_{tag}"] / vdd * 1e12
            fall = values[f"q1_{tag}"] / vdd * 1e12
            if rise <= 0 or fall <= 0:
                raise CharError(f"{self.cell.name}/{pin}: non-positive charge in state {side}")
            result.setdefault(pin, []).append({"state": state_name(side), "rise_pf": rise, "fall_pf": fall})
        return result

    def leakage(self):
        """Power from every source in each legal state, held for LEAK_NS."""
        vdd = self.corner.vdd
        lines, expected, index = [], [], []
        for number, state in enumerate(self.cell.states()):
            tag = f"l{number}"
            nodes = {}
            for pin in self.cell.inputs:
                nodes[pin] = f"{pin.lower()}_{tag}"
                lines.append(f"v{nodes[pin]} {nodes[pin]} 0 {level(state[pin], vdd):g}")
            for output in self.cell.outputs:
                nodes[output] = f"{output.lower()}_{tag}"
            lines += instance(self.cell, tag, nodes)
            # every source that sits at the supply: the rail and the inputs held high
            sources = [(f"vdd_{tag}", f"i_{tag}")]
            sources += [(f"v{nodes[pin]}", f"i_{pin.lower()}_{tag}") for pin in self.cell.inputs
                        if state[pin]]
            for source, name in sources:
                lines.append(f".meas tran {name} find i({source}) at={LEAK_NS:g}n")
                expected.append(name)
            index.append((state, [name for _, name in sources]))
        values = self.deck("leakage", lines, expected, LEAK_NS)
        result = []
        for state, names in index:
            power = -sum(values[name] for name in names) * vdd * 1e12
            result.append({"state": state, "when": cellfunc.minterm(self.cell.inputs, state),
                           "value_pw": power})
        return result


def twin_arcs(cell, arcs):
    """Arc key -> the key of the arc simulated for it.

    Where inputs switch together (a legal pair), the arc of each pin of the group is one and the same
    event: the first pin of the group in the cell's input order is simulated, and the arc of every other
    pin takes its tables, output edge for output edge, with the sense flipped for an inverted partner."""
    keys = {arc.key: arc for arc in arcs}
    twins = {}
    for arc in arcs:
        group = [pin for pin in cell.inputs if pin == arc.related or pin in arc.partners]
        first = group[0]
        if first == arc.related:
            twins[arc.key] = arc.key
            continue
        inverted = arc.partners[first]
        flipped = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
        sense = flipped[arc.sense] if inverted else arc.sense
        key = cellfunc.Arc(first, arc.output, sense, []).key
        twin = keys.get(key)
        if twin is None:
            raise CharError(f"{cell.name}: arc {arc.key} has no twin {key} among the arcs of {first}")
        if twin.states != arc.states:
            raise CharError(f"{cell.name}: arc {arc.key} and its twin {key} differ in their side states")
        twins[arc.key] = key
    return twins


def run_cell(job):
    """Screen, leakage and capacitance in parallel, then every simulated arc's table in parallel."""
    arcs = job.cell.arcs()
    twins = twin_arcs(job.cell, arcs)
    simulated = [arc for arc in arcs if twins[arc.key] == arc.key]
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(simulated) + 3) as pool:
        screening = pool.submit(job.screen, simulated)
        capacitance = pool.submit(job.capacitance)
        leakage = pool.submit(job.leakage)
        choice = screening.result()
        tables = {arc.key: pool.submit(job.grid, arc, choice[arc.key]) for arc in simulated}
        arc_results = []
        for arc in arcs:
            source = twins[arc.key]
            arc_results.append({
                "key": arc.key, "related": arc.related, "output": arc.output, "sense": arc.sense,
                "when": arc.when(job.cell.inputs),
                "simulated_as": source,
                "state_rise": state_name(choice[source]["rise"]),
                "state_fall": state_name(choice[source]["fall"]),
                "screen": choice[source]["screen"],
                "tables": tables[source].result()})
        pins = capacitance.result()
        leaks = leakage.result()
    return {
        "cell": job.cell.name, "corner": job.corner.name, "process": job.corner.process,
        "vdd": job.corner.vdd, "temp": job.corner.temp, "area": job.area,
        "inputs": job.cell.inputs, "outputs": job.cell.outputs,
        "functions": {output: cellfunc.liberty(tree) for output, tree in job.cell.functions.items()},
        "slews": SLEWS, "loads": LOADS, "arcs": arc_results, "pins": pins, "leakage": leaks,
        "cost": {"span_s": round(time.monotonic() - started, 2),
                 "wall_s": round(sum(item["wall_s"] for item in job.costs), 2),
                 "core_s": round(sum(item["core_s"] for item in job.costs), 2),
                 "decks": job.costs}}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def corners(kit_file):
    data = tomllib.loads(Path(kit_file).read_text())
    found = [spice.Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
             for c in data.get("corner", [])]
    if not found:
        raise CharError(f"{kit_file}: no [[corner]]")
    return found


def lef_area(lef_file, cell):
    if not Path(lef_file).exists():
        raise CharError(f"no LEF {lef_file}")
    text = Path(lef_file).read_text()
    match = re.search(r"MACRO\s+" + re.escape(cell) + r"\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise CharError(f"{lef_file}: no SIZE for {cell}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise extracted cells with ngspice.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--kit", default=str(ROOT / "signoff/kit.toml"))
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--netlists", default=str(ROOT / "build/extracted"))
    parser.add_argument("--lefs", default=str(ROOT / "build/lef"))
    parser.add_argument("--out", default=str(ROOT / "build/char"))
    arguments = parser.parse_args(argv)

    try:
        selected = corners(arguments.kit)
        if arguments.corner:
            unknown = set(arguments.corner) - {c.name for c in selected}
            if unknown:
                raise CharError(f"unknown corners {sorted(unknown)}")
            selected = [c for c in selected if c.name in arguments.corner]
        work = []
        for name in arguments.cells:
            cell = cellfunc.load(name, ROOT)
            netlist = Path(arguments.netlists) / f"{name}.spice"
            if not netlist.exists():
                raise CharError(f"{name}: no extracted netlist {netlist}")
            area = lef_area(Path(arguments.lefs) / f"{name}.lef", name)
            for corner in selected:
                folder = Path(arguments.out) / name / corner.name
                work.append(Job(cell, corner, netlist, folder, area))

        # every deck of every cell and corner waits for one of the slots
        global SLOTS
        SLOTS = threading.Semaphore(max(1, arguments.jobs))
        started = time.monotonic()
        core = 0.0
        with ThreadPoolExecutor(max_workers=len(work)) as pool:
            futures = [(job, pool.submit(run_cell, job)) for job in work]
            for job, future in futures:
                result = future.result()
                job.folder.mkdir(parents=True, exist_ok=True)
                (job.folder / "results.json").write_text(json.dumps(result, indent=1) + "\n")
                cost = result["cost"]
                core += cost["core_s"]
                # wall: the decks one after another on one slot; span: first start to last end here
                print(f"char {job.cell.name:<12} {job.corner.name:<18} decks {len(cost['decks']):3d}  "
                      f"wall {cost['wall_s']:7.1f} s  core {cost['core_s']:7.1f} s  span {cost['span_s']:7.1f} s")
        print(f"char total {len(work)} cells and corners on {arguments.jobs} slots: "
              f"wall {time.monotonic() - started:.1f} s  core {core:.1f} s")
    except (CharError, cellfunc.CellError, spice.SpiceError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
