# ============================================================================
# test_device_counts.py  --  adder device counts against the paper's table
# ============================================================================

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]

# Table VI of the hybrid full adder paper: transistors of each adder
PAPER = {"FA_MIR_X1": 28, "FA_SRPL_X1": 24}


def devices(text, cell):
    """MOSFETs of one subcircuit; a missing subcircuit or end is an error."""
    inside = False
    count = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT" and words[1] == cell:
            inside, count = True, 0
        elif words[0].upper() == ".ENDS" and inside:
            return count
        elif inside and words[0][0] in "Mm":
            count += 1
        elif inside:
            raise ValueError(f"{cell}: unexpected line {line!r}")
    raise ValueError(f"{cell}: no complete subcircuit")


@pytest.mark.parametrize("cell", sorted(PAPER))
def test_counts_match_the_paper(cell):
    text = (ROOT / "cells" / f"{cell}.cdl").read_text()
    assert devices(text, cell) == PAPER[cell]


def test_counter_refuses_broken_netlists():
    with pytest.raises(ValueError):
        devices(".SUBCKT X A\nMN0 a b c d m\n", "X")
    with pytest.raises(ValueError):
        devices(".SUBCKT Y A\n.ENDS\n", "X")
    with pytest.raises(ValueError):
        devices(".SUBCKT X A\nR1 a b 1k\n.ENDS\n", "X")
    assert devices(".SUBCKT X A\nMN0 a b c d m\nMP0 a b c d m\n.ENDS\n", "X") == 2
