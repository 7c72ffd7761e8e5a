# ============================================================================
# test_fa_srpl_latch.py  --  latch sweep measurements on made-up waveforms
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

import fa_srpl_latch as latch                     # noqa: E402
import spice                                      # noqa: E402

SLOW = spice.Corner("slow_1p08V_125C", "ss", 1.08, 125)
LIMITS = latch.settle_limits()
CELL_CURRENT = -2e-6

# made-up edges inside each vector (ns after its start)
PIN_EDGE = (0.02, 0.08)
OUTPUT_EDGE = (0.20, 0.30)


def level(old, new, time, edge):
    if time <= edge[0]:
        return old
    if time >= edge[1]:
        return new
    return old + (new - old) * (time - edge[0]) / (edge[1] - edge[0])


def waves(vectors, vdd=SLOW.vdd, high=None, stuck=None):
    """Ideal waveforms of the whole sequence; high scales the high level of S,
    stuck holds one output at its first value."""
    high = vdd if high is None else high
    times = [0.0]
    for index in range(1, len(vectors)):
        start = index * latch.VECTOR_NS
        times += [start, start + PIN_EDGE[0], start + PIN_EDGE[1], start + OUTPUT_EDGE[0], start + OUTPUT_EDGE[1]]
    times.append(len(vectors) * latch.VECTOR_NS)

    def value(signal, vector):
        if signal in latch.PINS:
            bit = latch.bits(vector)[signal.removesuffix("_n")]
            return vdd * (1 - bit if signal.endswith("_n") else bit)
        bit = latch.expected(vectors[0] if signal == stuck else vector)[signal]
        return bit * (high if signal == "s" else vdd)

    result = {name: [] for name in latch.WAVES}
    for time in times:
        index = min(int(time // latch.VECTOR_NS), len(vectors) - 1)
        offset = time - index * latch.VECTOR_NS
        result["time"].append(time * 1e-9)
        for signal in latch.PINS + latch.OUTPUTS:
            new = value(signal, vectors[index])
            old = value(signal, vectors[index - 1]) if index else new
            edge = PIN_EDGE if signal in latch.PINS else OUTPUT_EDGE
            result[f"v({signal})"].append(level(old, new, offset, edge))
        result["i(vdd_cell)"].append(CELL_CURRENT)
        result["i(vdd_drv)"].append(CELL_CURRENT)
    return result


def raw(data, names=None):
    """An ASCII raw file as ngspice writes it."""
    names = names or list(data)
    lines = ["Title: * test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(data["time"])):
        lines.append(f" {point}\t{data[names[0]][point]:.9e}")
        lines += [f"\t{data[name][point]:.9e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def vectors():
    return latch.sequence()


# ----------------------------------------------------------------------------
# Sequence and netlist
# ----------------------------------------------------------------------------

def test_sequence_takes_every_transition_once(vectors):
    pairs = list(zip(vectors, vectors[1:]))
    assert len(pairs) == 56
    assert len(set(pairs)) == 56
    assert all(before != after for before, after in pairs)


def test_row_set_widths():
    text = latch.cell_netlist(latch.CELL.read_text(), 0.64, 0.40)
    widths = {line.split()[0]: line.split()[6] for line in text.splitlines() if line.startswith("X")}
    assert widths["XN_L0"] == widths["XN_L1"] == "w=640n"
    assert widths["XP_L0"] == widths["XP_L1"] == "w=400n"
    assert sum(width == "w=740n" for width in widths.values()) == 14
    assert widths["XP_C0"] == "w=1090n"


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def test_worst_pick_with_the_worst_first_and_last():
    assert latch.worst([("001->010", 3e-10), ("000->001", 1e-10), ("011->100", 2e-10)]) == ("001->010", 3e-10)
    assert latch.worst([("000->001", 1e-10), ("011->100", 2e-10), ("001->010", 3e-10)]) == ("001->010", 3e-10)


def test_worst_of_nothing_fails():
    with pytest.raises(latch.BenchError):
        latch.worst([])


def test_ideal_waveforms_through_the_raw_reader(vectors):
    result = latch.figures(latch.read_raw(raw(waves(vectors))), vectors, SLOW, LIMITS)
    assert result["settled"]
    assert result["failures"] == []
    # the output edge's middle against the later pin's
    expected = (sum(OUTPUT_EDGE) - sum(PIN_EDGE)) / 2 * 1e3
    assert all(value == pytest.approx(expected, abs=0.1) for value in result["worst_ps"].values())
    assert result["transitions"] == {"s": 32, "s_n": 32, "co": 32}
    assert result["cell_power_uw"] == pytest.approx(-CELL_CURRENT * SLOW.vdd * 1e6)


def test_just_past_the_settle_limit_fails(vectors):
    high, _ = LIMITS
    inside = latch.figures(waves(vectors, high=SLOW.vdd * (high + 0.01) / 100), vectors, SLOW, LIMITS)
    past = latch.figures(waves(vectors, high=SLOW.vdd * (high - 0.01) / 100), vectors, SLOW, LIMITS)
    assert inside["settled"]
    assert not past["settled"]
    assert past["levels"]["s"]["lowest_high_pct"] == pytest.approx(high - 0.01)
    assert any(failure.endswith("s unsettled") for failure in past["failures"])


def test_output_that_never_switches_fails(vectors):
    result = latch.figures(waves(vectors, stuck="co"), vectors, SLOW, LIMITS)
    assert not result["settled"]
    assert result["worst_ps"]["co"] is None
    assert len([failure for failure in result["failures"] if failure.split()[1] == "co"]) == 32


# ----------------------------------------------------------------------------
# Broken runs
# ----------------------------------------------------------------------------

def test_raw_without_a_vector_fails(vectors):
    data = waves(vectors)
    names = [name for name in data if name != "i(vdd_cell)"]
    with pytest.raises(latch.BenchError, match="lacks"):
        latch.read_raw(raw(data, names))


@pytest.mark.parametrize("damage", ["truncated", "word", "counts"])
def test_garbled_raw_fails(vectors, damage):
    text = raw(waves(vectors))
    if damage == "truncated":
        text = text[:len(text) // 2]
    elif damage == "word":
        lines = text.splitlines()
        lines[-1] = "\tnot-a-number"
        text = "\n".join(lines)
    else:
        text = text.replace("No. Points:", "No. Points: x")
    with pytest.raises(latch.BenchError):
        latch.read_raw(text)


def fake_ngspice(tmp_path, body):
    program = tmp_path / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(0o755)
    return str(program)


@pytest.mark.parametrize("body", [
    'echo "Error: unknown subckt: xdut"',
    'echo "No. of Data Rows : 10"',
    'printf "Title: x\\nFlags: real\\nNo. Variables: 1\\nNo. Points: 2\\nVariables:\\n" > wave.raw',
    'exit 1',
])
def test_broken_ngspice_run_fails(tmp_path, vectors, body):
    folder = tmp_path / "deck"
    folder.mkdir()
    deck = latch.Deck(SLOW, 0.30, 0.40)
    with pytest.raises(latch.BenchError):
        latch.simulate(deck, folder, vectors, LIMITS, program=fake_ngspice(tmp_path, body))
