# ============================================================================
# test_characterise.py  --  characteriser against known circuits
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

import cellfunc                                   # noqa: E402
import characterise                               # noqa: E402
import liberty                                    # noqa: E402
import spice                                      # noqa: E402

CASES = ROOT / "tests/cases/char"
TYPICAL = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
RESISTANCE = 10e3


def two_pin_cell(name):
    """A one-input, one-output circuit from tests/cases/char, function X = A."""
    return cellfunc.Cell(name, ["A"], ["X"], {"X": ("pin", "A")}, None, ["A", "X", "VDD", "VSS"])


def job(tmp_path, name):
    return characterise.Job(two_pin_cell(name), TYPICAL, CASES / f"{name}.spice", tmp_path / name, 1.0)


# ----------------------------------------------------------------------------
# Measurements against hand calculations
# ----------------------------------------------------------------------------

def test_rc_delay_and_slew(tmp_path):
    # 10 kOhm into the table's load: t50 = RC ln 2, t20-80 = RC ln 4, for a ramp
    # much shorter than RC
    rc_job = job(tmp_path, "RC_10K")
    arc = rc_job.cell.arcs()[0]
    tables = rc_job.grid(arc, {"rise": {}, "fall": {}})
    slew_index, load_index = 0, 3
    rc = RESISTANCE * characterise.LOADS[load_index] * 1e-12 * 1e9
    for edge in ("rise", "fall"):
        delay = tables[f"{edge}_delay"][slew_index][load_index]
        transition = tables[f"{edge}_slew"][slew_index][load_index]
        assert delay == pytest.approx(rc * math.log(2), rel=0.01)
        assert transition == pytest.approx(rc * math.log(4), rel=0.01)


def test_pin_capacitance_is_charge_over_swing(tmp_path):
    # 5 fF from A to ground and nothing else on the pin
    pins = job(tmp_path, "CAP_5F").capacitance()
    assert len(pins["A"]) == 1
    assert pins["A"][0]["rise_pf"] == pytest.approx(0.005, rel=0.01)
    assert pins["A"][0]["fall_pf"] == pytest.approx(0.005, rel=0.01)


def test_leakage_counts_every_source(tmp_path):
    # 1.2 V across 1.2 GOhm is 1200 pW; A held high adds 1.2 V across 2.4 GOhm, 600 pW
    states = {item["when"]: item["value_pw"] for item in job(tmp_path, "LEAK_1G").leakage()}
    assert states["!A"] == pytest.approx(1200, rel=0.01)
    assert states["A"] == pytest.approx(1800, rel=0.01)


# ----------------------------------------------------------------------------
# Choices and limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 0, 2]])
def test_slowest_side_state_in_any_order(order):
    candidates = [("slow", 0.30), ("fast", 0.10), ("middle", 0.20)]
    assert characterise.slowest([candidates[i] for i in order]) == "slow"


def test_slowest_of_nothing_fails():
    with pytest.raises(characterise.CharError):
        characterise.slowest([])


def settled_values(settle):
    # an output rise in window 0 with crossings at 1, 1.1 and 1.2 ns
    tag = "t"
    return {"t20_0_t": 1.0e-9, "t50_0_t": 1.1e-9, "t80_0_t": 1.2e-9,
            "q_0_t": -1e-14, "v_0_t": settle, "i_0_t": 0.0, f"i_pre_{tag}": 0.0}


def test_output_settled_just_inside_the_limit():
    vdd = 1.2
    values = settled_values(vdd * (1 - 0.99 * characterise.SETTLED))
    result = characterise.edge_result(values, "t", 0, "rise", 0.0186, 0.001, vdd, 0.0)
    assert result["slew"] == pytest.approx(0.2)


def test_output_not_settled_just_past_the_limit():
    vdd = 1.2
    values = settled_values(vdd * (1 - 1.01 * characterise.SETTLED))
    with pytest.raises(characterise.CharError, match="not settled"):
        characterise.edge_result(values, "t", 0, "rise", 0.0186, 0.001, vdd, 0.0)


def test_energy_less_the_load_on_a_rising_output():
    # 12 fC from the supply at 1.2 V is 14.4 fJ; a 10 fF load takes 14.4 fJ of it
    vdd = 1.2
    values = settled_values(vdd)
    values["q_0_t"] = -12e-15
    result = characterise.edge_result(values, "t", 0, "rise", 0.0186, 0.010, vdd, 0.0)
    assert result["energy"] == pytest.approx(0.0, abs=1e-9)
    falling = dict(values, v_0_t=0.0, t20_0_t=1.2e-9, t80_0_t=1.0e-9)
    result = characterise.edge_result(falling, "t", 0, "fall", 0.0186, 0.010, vdd, 0.0)
    assert result["energy"] == pytest.approx(0.0144)



def full_adder():
    tree = cellfunc.parse
    return cellfunc.Cell("FA", ["A", "B", "CI"], ["S", "CO"],
                         {"S": tree("A ^ B ^ CI"), "CO": tree("maj(A, B, CI)")}, None,
                         ["A", "B", "CI", "S", "CO", "VDD", "VSS"])


@pytest.mark.parametrize("state,count", [({"A": 0, "CI": 1}, 2), ({"A": 1, "CI": 0}, 2),
                                         ({"A": 0, "CI": 0}, 1), ({"A": 1, "CI": 1}, 1)])
def test_outputs_that_share_an_event(state, count):
    # B switching changes S always and CO only where A and CI differ
    arc = cellfunc.Arc("B", "S", "positive_unate", [state])
    assert characterise.switching_outputs(full_adder(), arc, state) == count


def complement_adder():
    tree = cellfunc.parse
    return cellfunc.Cell("FAC", ["A", "A_N", "B", "B_N"], ["S", "CO"],
                         {"S": tree("A ^ B"), "CO": tree("A & B")}, tree("(A ^ A_N) & (B ^ B_N)"),
                         ["A", "A_N", "B", "B_N", "S", "CO", "VDD", "VSS"])


def loads_of(lines):
    return {line.split()[0]: line.split()[3] for line in lines if line.startswith("cl_")}


def test_the_measured_output_carries_the_load_of_the_point():
    cell = complement_adder()
    state = {"A": 0, "A_N": 1, "B": 1, "B_N": 0}
    lines, _ = characterise.stimulus(cell, "t", "A", {"A_N": True}, state, 0.0966, 1.2, "S", 0.18)
    assert loads_of(lines) == {"cl_s_t": "0.18p", "cl_co_t": "0.001p"}
    lines, _ = characterise.stimulus(cell, "t", "A", {"A_N": True}, state, 0.0966, 1.2, "CO", 0.0234)
    assert loads_of(lines) == {"cl_s_t": "0.001p", "cl_co_t": "0.0234p"}


def test_outputs_carry_the_least_load_where_none_is_measured():
    cell = complement_adder()
    state = {"A": 0, "A_N": 1, "B": 1, "B_N": 0}
    lines, _ = characterise.stimulus(cell, "t", "B", {"B_N": True}, state, 0.0966, 1.2)
    assert loads_of(lines) == {"cl_s_t": "0.001p", "cl_co_t": "0.001p"}


def test_partner_arcs_take_the_first_pin_of_their_pair():
    cell = complement_adder()
    twins = characterise.twin_arcs(cell, cell.arcs())
    assert twins["A_S_pos"] == "A_S_pos" and twins["B_CO_pos"] == "B_CO_pos"
    # A_N rising is A falling: the sense flips, the output edge is the same
    assert twins["A_N_S_neg"] == "A_S_pos" and twins["A_N_S_pos"] == "A_S_neg"
    assert twins["A_N_CO_neg"] == "A_CO_pos" and twins["B_N_CO_neg"] == "B_CO_pos"
    assert sum(key == source for key, source in twins.items()) * 2 == len(twins)


def test_cell_without_pairs_simulates_every_arc():
    cell = full_adder()
    assert all(key == source for key, source in characterise.twin_arcs(cell, cell.arcs()).items())


def test_partner_arc_without_its_twin_fails():
    cell = complement_adder()
    arcs = [arc for arc in cell.arcs() if arc.key != "A_S_pos"]
    with pytest.raises(characterise.CharError, match="A_N_S_neg has no twin A_S_pos"):
        characterise.twin_arcs(cell, arcs)


def test_partner_arc_with_other_side_states_fails():
    cell = complement_adder()
    arcs = cell.arcs()
    for arc in arcs:
        if arc.key == "A_S_pos":
            arc.states = []
    with pytest.raises(characterise.CharError, match="differ in their side states"):
        characterise.twin_arcs(cell, arcs)


def test_event_without_a_switching_output_fails():
    cell = cellfunc.Cell("AND", ["A", "B"], ["X"], {"X": cellfunc.parse("A & B")}, None, ["A", "B", "X", "VDD", "VSS"])
    arc = cellfunc.Arc("A", "X", "positive_unate", [{"B": 0}])
    with pytest.raises(characterise.CharError, match="no output switches"):
        characterise.switching_outputs(cell, arc, {"B": 0})


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    code = characterise.main(["CGEN_X1", "--netlists", str(tmp_path), "--out", str(tmp_path / "out")])
    assert code == 1


def test_missing_netlist_in_a_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no netlist"):
        spice.header("x", TYPICAL, tmp_path / "absent.spice")


def test_garbled_output_fails():
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.parse("d_0 = 1e-10\nd_1 = \n", ["d_0", "d_1"])
    with pytest.raises(spice.SpiceError, match="is 'failed'"):
        spice.parse("d_0 = failed\n", ["d_0"])
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.parse("d_0 = 1e-10\nd_0 = 2e-10\n", ["d_0"])
    with pytest.raises(spice.SpiceError, match="reports"):
        spice.parse("Error: measure d_0 (WHEN) : out of interval\nd_0 = 1e-10\n", ["d_0"])
    assert spice.parse("d_0 = 1.5e-10 targ= 2e-10\n", ["d_0"]) == {"d_0": 1.5e-10}


@pytest.mark.parametrize("script, message", [
    ("echo 'd_0 = 1e-1x'", "d_0"),
    ("echo 'd_0 = 1e-10'; exit 1", "exited 1"),
])
def test_simulator_that_misbehaves_fails(tmp_path, script, message):
    fake = tmp_path / "fake_ngspice"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(["* t"], tmp_path / "run", ["d_0"], program=str(fake))


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not installed"):
        spice.run(["* t"], tmp_path / "run", ["d_0"], program=str(tmp_path / "absent"))


def test_liberty_refuses_a_table_with_holes():
    with pytest.raises(liberty.LibertyError, match="holes"):
        liberty.table("cell_rise", "t", [[0.1, None]], "")


def test_liberty_refuses_missing_results(tmp_path):
    assert liberty.main(["CGEN_X1", "--corner", "typ_1p20V_25C", "--results", str(tmp_path),
                         "--out", str(tmp_path / "out")]) == 1
