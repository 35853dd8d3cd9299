import pytest

from daywur import threshold


def levels_with_trip(trip, vdd=1.2):
    return {code: (vdd if code < trip else 1e-7) for code in range(threshold.CODES)}


def test_mask_marks_codes_below_the_trip():
    assert threshold.det_mask(levels_with_trip(8), 1.2) == 0xFF


def test_mask_slices_at_mid_rail():
    levels = levels_with_trip(3)
    levels[3] = 0.61
    levels[4] = 0.59
    assert threshold.det_mask(levels, 1.2) == 0b1111


def test_mask_needs_every_code():
    levels = levels_with_trip(8)
    del levels[17]
    with pytest.raises(threshold.ThresholdError, match="17"):
        threshold.det_mask(levels, 1.2)


def test_level_rows_of_a_log():
    log = "level_det = 1.2\nlevel 0 1.2 7.3E-05 3.1E-07\nnoise\nlevel 1 1.2 0.00303 3.2E-07\n"
    rows = threshold.level_rows(log)
    assert rows == [[0.0, 1.2, 7.3e-05, 3.1e-07], [1.0, 1.2, 0.00303, 3.2e-07]]
    levels = threshold.read_levels(rows)
    assert levels[1] == (1.2, 0.00303, 3.2e-07)


@pytest.mark.parametrize("rows, what", [
    ([[0.0, 1.2, 0.0]], "columns"),
    ([[0.5, 1.2, 0.0, 0.0]], "whole code"),
    ([[32.0, 1.2, 0.0, 0.0]], "whole code"),
    ([[3.0, 1.2, 0.0, 0.0], [3.0, 1.2, 0.0, 0.0]], "twice"),
])
def test_garbled_levels_fail(rows, what):
    with pytest.raises(threshold.ThresholdError, match=what):
        threshold.read_levels(rows)


def test_garbled_level_line_fails():
    with pytest.raises(threshold.ThresholdError):
        threshold.level_rows("level 3 1.2 nan? 0.1\n")


def test_search_output():
    log = "visited = 16\nvisited = 8\nvisited = 12\nfinal_code = 12\ncal_fail = 0\ndone_us = 55.5\n"
    assert threshold.read_search(log) == (12, 0, [16, 8, 12])


@pytest.mark.parametrize("log", [
    "visited = 16\ncal_fail = 0\n",
    "visited = 16\nfinal_code = 12\nfinal_code = 13\ncal_fail = 0\n",
    "final_code = 12\ncal_fail = 0\n",
    "",
])
def test_search_output_missing_fails(log):
    with pytest.raises(threshold.ThresholdError):
        threshold.read_search(log)


def test_start_lines_repeat_exactly():
    assert threshold.read_start("x\nstart 0.93 0.0489216 7.3E-05\n") == (0.93, 0.0489216, 7.3e-05)
    with pytest.raises(threshold.ThresholdError):
        threshold.read_start("start 0.93\nstart 0.94\n")
    with pytest.raises(threshold.ThresholdError):
        threshold.read_start("no start here\n")


def test_sweep_line_in_order():
    reference, top, trip, release = threshold.read_sweep("sweep 0.0416 0.0428 0.0122 0.0109\n")
    assert (reference, top, trip, release) == (0.0416, 0.0428, 0.0122, 0.0109)


@pytest.mark.parametrize("log", [
    "sweep 0.0416 0.0428 $&det_p_trip $&det_p_release\n",
    "sweep 0.0416 0.0428 0.0122\n",
    "",
])
def test_sweep_without_a_trip_fails(log):
    with pytest.raises(threshold.ThresholdError):
        threshold.read_sweep(log)
