from pathlib import Path

import pytest

from daywur import spice, tables

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def gm_id_rows():
    return {corner: tables.build_gm_id(corner) for corner in tables.CORNERS}


@pytest.mark.parametrize("corner", sorted(tables.CORNERS))
@pytest.mark.parametrize("device", sorted(tables.DEVICES))
def test_slope_factor_is_physical(gm_id_rows, corner, device):
    assert 1.1 < tables.slope_factor(gm_id_rows[corner], device, corner) < 1.8


def test_weak_inversion_has_higher_gm_id_than_strong(gm_id_rows):
    rows = [row for row in gm_id_rows["tt"] if row["device"] == "nmos" and row["l_um"] == 1.0]
    weak = min(rows, key=lambda row: row["inversion"])
    strong = max(rows, key=lambda row: row["inversion"])
    assert weak["gm_id"] > 2 * strong["gm_id"]


def test_delay_grows_with_load_and_falls_with_current():
    rows = tables.build_delay("tt")
    delay = {(row["current_na"], row["load_ff"]): row["delay_us"] for row in rows}
    step = delay[(1.0, 20.0)] - delay[(1.0, 15.0)]
    assert step == pytest.approx(delay[(1.0, 15.0)] - delay[(1.0, 10.0)], rel=0.05)
    assert delay[(1.0, 10.0)] == pytest.approx(2 * delay[(2.0, 10.0)], rel=0.05)


def test_table_built_twice_is_equal(tmp_path):
    first = tables.build(tmp_path / "first", corners=("tt",))
    second = tables.build(tmp_path / "second", corners=("tt",))
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes()


def replay(log="", files=None):
    def runner(deck, outputs):
        return log, {name: (files or {}).get(name, "") for name in outputs}
    return runner


@pytest.mark.parametrize("case", ["tables_gm_id_garbled.txt", "tables_gm_id_short.txt", "tables_empty.txt"])
def test_garbled_gm_id_output_raises(case):
    text = (CASES / case).read_text()
    with pytest.raises(spice.SimulationError):
        tables.build_gm_id("tt", runner=replay(files={"gm_id.txt": text}))


def test_missing_delay_figure_raises():
    log = (CASES / "tables_delay_missing.log").read_text()
    with pytest.raises(spice.SimulationError):
        tables.build_delay("tt", runner=replay(log=log))


def test_missing_output_file_raises(monkeypatch):
    def runner(deck, outputs):
        raise spice.SimulationError("ngspice wrote no gm_id.txt")
    with pytest.raises(spice.SimulationError):
        tables.build_gm_id("tt", runner=runner)


def test_simulator_missing_raises(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(spice.SimulationError):
        spice.run("* empty\n.end\n")
