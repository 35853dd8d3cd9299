"""daywur.parallel merges exactly parallel devices and nothing else."""

from pathlib import Path

import pytest

from daywur.parallel import ParallelError, main, merge

CASES = Path(__file__).parent / "cases"


def test_parallel_fingers_merge_with_m():
    text, before, after = merge((CASES / "parallel_fingers.sp").read_text())
    lines = text.splitlines()
    assert (before, after) == (8, 5)
    assert "X0 a g vss vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u m=2" in lines
    # an end finger with its larger drain, and the same finger turned round, stay apart
    assert any(line.startswith("X2 a g vss vss") and "m=" not in line for line in lines)
    assert any(line.startswith("X3 vss g a vss") for line in lines)
    # a continuation is read, and m adds up
    assert any(line.startswith("X4 b g vdd vdd sg13_lv_pmos") and line.endswith("m=3") for line in lines)
    assert not any(line.startswith("X5 ") for line in lines)
    # capacitors and resistors are kept as they are
    assert "C0 a vss 1.5f" in lines and "R0 b vdd 10" in lines and "X6 a vss cap_cmim l=2.6u w=2.6u" in lines


def test_unknown_element_fails():
    with pytest.raises(ParallelError, match="no device"):
        merge(".subckt a x\nV1 x 0 1\n.ends a\n")


def test_fractional_m_fails():
    with pytest.raises(ParallelError, match="whole number"):
        merge(".subckt a x\nX1 x 0 sg13_lv_nmos w=1u m=0.5\n.ends a\n")


def test_open_subckt_fails():
    with pytest.raises(ParallelError, match="no .ends"):
        merge(".subckt a x\nX1 x 0 sg13_lv_nmos w=1u\n")


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
