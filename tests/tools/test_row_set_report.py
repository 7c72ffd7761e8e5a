# ============================================================================
# test_row_set_report.py  --  both row sets of each cell, compared
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
ROUTED = ROOT / "tests" / "cases" / "generation" / "routed.log"
sys.path.insert(0, str(ROOT / "tools"))
import row_set_report  # noqa: E402

SLEWS = "0.0186, 0.0966"
LOADS = "0.001, 0.0234"


def table(kind, value, slews=SLEWS, loads=LOADS):
    return (f"        {kind} (delay_2x2) {{\n"
            f"          index_1 (\"{slews}\");\n"
            f"          index_2 (\"{loads}\");\n"
            f"          values (\"0.01, 0.02\", \"0.03, {value}\");\n"
            f"        }}\n")


def liberty(cell, arcs, **axes):
    """A library of one cell; arcs are (input, output, rise, fall) at the Verilog point."""
    inputs = sorted({arc[0] for arc in arcs})
    outputs = sorted({arc[1] for arc in arcs})
    text = ("library (test) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1,pf);\n"
            "  lu_table_template (delay_2x2) {\n    variable_1 : input_net_transition;\n"
            "    variable_2 : total_output_net_capacitance;\n"
            f"    index_1 (\"{SLEWS}\");\n    index_2 (\"{LOADS}\");\n  }}\n"
            f"  cell ({cell}) {{\n")
    for name in inputs:
        text += f"    pin ({name}) {{\n      direction : input;\n    }}\n"
    for name in outputs:
        text += f"    pin ({name}) {{\n      direction : output;\n"
        for source, sink, rise, fall in arcs:
            if sink == name:
                text += (f"      timing () {{\n        related_pin : \"{source}\";\n"
                         + table("cell_rise", rise, **axes) + table("cell_fall", fall, **axes) + "      }\n")
        text += "    }\n"
    return text + "  }\n}\n"


def arcs_of(text, cell, **keep):
    library = row_set_report.libread.parse(text, "test.lib")
    templates = {group.args[0]: group for group in library.find("lu_table_template")}
    return row_set_report.arc_delays(library.find("cell", cell)[0], templates, **keep)


# ----------------------------------------------------------------------------
# Worst delay
# ----------------------------------------------------------------------------

def test_worst_delay_first():
    text = liberty("XOR2_TG_X1", [("A", "X", 0.300, 0.120), ("B", "X", 0.110, 0.150)])
    delay, source, sink, edge, guessed = row_set_report.worst(arcs_of(text, "XOR2_TG_X1"), "test")
    assert (delay, source, sink, edge, guessed) == (0.3, "A", "X", "rise", False)


def test_worst_delay_last():
    text = liberty("XOR2_TG_X1", [("A", "X", 0.100, 0.120), ("B", "X", 0.110, 0.250)])
    delay, source, _, edge, _ = row_set_report.worst(arcs_of(text, "XOR2_TG_X1"), "test")
    assert (delay, source, edge) == (0.25, "B", "fall")


def test_carry_delay_keeps_its_arc():
    text = liberty("FA_MIR_X1", [("A", "CO", 0.400, 0.100), ("CI", "CO", 0.150, 0.180), ("CI", "S", 0.500, 0.1)])
    delays = arcs_of(text, "FA_MIR_X1", sources={"CI"}, sinks={"CO"})
    assert row_set_report.worst(delays, "test")[:4] == (0.18, "CI", "CO", "fall")


def test_no_arc_fails():
    with pytest.raises(row_set_report.ReportError, match="no timing arc"):
        row_set_report.worst([], "CI to CO")


def test_off_grid_point_is_interpolated():
    text = liberty("MUX", [("A0", "X", 0.2, 0.2)], slews="0.0186, 0.1746", loads="0.001, 0.0458")
    delay, *_, guessed = arcs_of(text, "MUX")[0]
    assert guessed
    # halfway on both axes between 0.01, 0.02, 0.03 and 0.2
    assert delay == pytest.approx((0.01 + 0.02 + 0.03 + 0.2) / 4)


def test_point_outside_table_fails():
    text = liberty("MUX", [("A0", "X", 0.2, 0.2)], slews="0.0186, 0.05", loads="0.001, 0.0458")
    with pytest.raises(row_set_report.ReportError, match="outside"):
        arcs_of(text, "MUX")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def kit(folder):
    path = folder / "kit.lib"
    path.write_text(liberty("sg13g2_mux2_1", [("A0", "X", 0.18, 0.20), ("A1", "X", 0.18, 0.21),
                                              ("S", "X", 0.3, 0.3)]))
    return path


def setup_sets(folder, second_log=None, second_make=None):
    for name in ("first", "second"):
        (folder / name).mkdir()
        (folder / name / "limits.toml").write_text("[deterministic_time]\nplace_XOR2_TG_X1 = 10\n"
                                                   "[cap]\nXOR2_TG_X1 = 400\n")
    (folder / "first" / "XOR2_TG_X1.log").write_text(ROUTED.read_text())
    (folder / "first" / "XOR2_TG_X1__typ_1p20V_25C.lib").write_text(
        liberty("XOR2_TG_X1", [("A", "X", 0.100, 0.120), ("B", "X", 0.110, 0.130)]))
    if second_log is not None:
        (folder / "second" / "XOR2_TG_X1.log").write_text(second_log)
    if second_make is not None:
        (folder / "second" / "XOR2_TG_X1.make.log").write_text(second_make)


def run(folder, cells=("XOR2_TG_X1",)):
    out = folder / "table.rst"
    status = row_set_report.main(["--cells", *cells,
                                  "--set", "first", str(folder / "first"), str(folder / "first"),
                                  str(folder / "first" / "limits.toml"),
                                  "--set", "second", str(folder / "second"), str(folder / "second"),
                                  str(folder / "second" / "limits.toml"),
                                  "--kit-lib", str(kit(folder)), "--run", "test run", "--out", str(out)])
    return status, out


SECOND_STOPPED = """\
XOR2_TG_X1: second row set, Metal1 rows [630, 970, 1440, 1920, 2470, 2810, 3150] nm, pads on rows 2 and 3, NMOS up to 740 nm, PMOS up to 1160 nm
XOR2_TG_X1: placement model 550 variables, 2062 rows (attempt 0)
  solve: build/models/XOR2_TG_X1/place_0.lp kind=place status=INFEASIBLE effort=0.25 limit=10 (deterministic time)
"""


def test_cell_not_built_reports_reason_and_figures(tmp_path):
    setup_sets(tmp_path, SECOND_STOPPED, "make: entering\nplafa: XOR2_TG_X1: no placement is left to try after 0 retries\n")
    status, out = run(tmp_path)
    assert status == 0
    text = out.read_text()
    assert "not built: XOR2_TG_X1: no placement is left to try after 0 retries" in text
    assert "(reached: placement attempts 1; no placement solved)" in text
    assert "     - 0.25 / 400\n" in text
    assert "     - 11\n     - 19.958\n     - 2.01 / 400\n     - 130.0\n     - B to X, fall" in text
    assert "sg13g2_mux2_1 A1 to X (worse of A0 and A1)" in text and "     - 210.0" in text
    assert "an exact grid point" in text


def test_solver_limit_put_in_words(tmp_path):
    setup_sets(tmp_path, SECOND_STOPPED.replace("INFEASIBLE", "NOT_SOLVED"),
               "plafa: solver failed on build/models/XOR2_TG_X1/whole_2_repair_1.lp (exit Some(3)): solve: "
               "build/models/XOR2_TG_X1/whole_2_repair_1.lp kind=route status=NOT_SOLVED effort=150.001 "
               "limit=150: limit reached or unknown\n")
    status, out = run(tmp_path)
    assert status == 0
    assert ("not built: the whole grid with access points of attempt 2, repair 1 reached its limit of 150 units "
            "(NOT_SOLVED), which ends the build") in out.read_text()


def test_cap_other_than_limits_fails(tmp_path, capsys):
    setup_sets(tmp_path, SECOND_STOPPED, "plafa: stop\n")
    (tmp_path / "first" / "limits.toml").write_text("[deterministic_time]\nplace_XOR2_TG_X1 = 10\n"
                                                    "[cap]\nXOR2_TG_X1 = 600\n")
    status, _ = run(tmp_path)
    assert status == 1
    assert "cap 400, but the first set's limits give 600" in capsys.readouterr().err


def test_missing_log_fails(tmp_path, capsys):
    setup_sets(tmp_path)
    status, _ = run(tmp_path)
    assert status == 1
    assert "cannot read the build log" in capsys.readouterr().err


def test_stopped_build_without_reason_fails(tmp_path, capsys):
    setup_sets(tmp_path, SECOND_STOPPED, "make: *** [Makefile:45] Error 1\n")
    status, _ = run(tmp_path)
    assert status == 1
    assert "no plafa error line" in capsys.readouterr().err


def test_log_of_other_set_fails(tmp_path, capsys):
    setup_sets(tmp_path, SECOND_STOPPED.replace("second row set", "first row set"), "plafa: stop\n")
    status, _ = run(tmp_path)
    assert status == 1
    assert "built in the first set, not the second" in capsys.readouterr().err


def test_log_without_row_set_line_fails(tmp_path, capsys):
    setup_sets(tmp_path, SECOND_STOPPED.split("\n", 1)[1], "plafa: stop\n")
    status, _ = run(tmp_path)
    assert status == 1
    assert "no row-set line" in capsys.readouterr().err


@pytest.mark.parametrize("old,new,message", [
    ("\"0.03, 0.13\");", "\"0.03, 0.13\";", "XOR2_TG_X1__typ_1p20V_25C.lib"),
    ("0.03, 0.13", "0.03, x.13", "is not a list of numbers"),
])
def test_garbled_liberty_fails(tmp_path, capsys, old, new, message):
    setup_sets(tmp_path, SECOND_STOPPED, "plafa: stop\n")
    lib = tmp_path / "first" / "XOR2_TG_X1__typ_1p20V_25C.lib"
    lib.write_text(lib.read_text().replace(old, new, 1))
    status, _ = run(tmp_path)
    assert status == 1
    assert message in capsys.readouterr().err


def test_missing_liberty_fails(tmp_path, capsys):
    setup_sets(tmp_path, SECOND_STOPPED, "plafa: stop\n")
    (tmp_path / "first" / "XOR2_TG_X1__typ_1p20V_25C.lib").unlink()
    status, _ = run(tmp_path)
    assert status == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_log_fails(tmp_path, capsys):
    setup_sets(tmp_path, SECOND_STOPPED.replace("status=INFEASIBLE effort=0.25", "status=INFEASIBLE effort="),
               "plafa: stop\n")
    status, _ = run(tmp_path)
    assert status == 1
    assert "solve line does not parse" in capsys.readouterr().err
