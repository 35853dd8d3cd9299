import pytest

from daywur import threshold

RUN = """trial 0 16 1.2e-07 0.0484
trial 1 8 1.2 0.0239
trial 2 12 3.1e-07 0.0359
search 15 0
rest_level 3.0e-07
sweep 0.0416 0.0428 0.0122 0.0109
"""


def test_trials_in_order():
    rows = threshold.trial_rows(RUN)
    assert [row[1] for row in rows] == [16, 8, 12]
    assert rows[1][2] == 1.2


@pytest.mark.parametrize("log, what", [
    ("trial 0 16 1.2\n", "figures"),
    ("trial 0 16 1.2 0.04\ntrial 2 8 1.2 0.02\n", "out of order"),
    ("trial 0 16.5 1.2 0.04\n", "whole code"),
    ("trial 0 32 1.2 0.04\n", "whole code"),
    ("trial 0 16 nan? 0.04\n", "garbled"),
    ("no trials here\n", "no trial"),
])
def test_garbled_trials_fail(log, what):
    with pytest.raises(threshold.ThresholdError, match=what):
        threshold.trial_rows(log)


def test_run_search_and_rest():
    assert threshold.read_run_search(RUN) == (15, 0)
    assert threshold.read_rest(RUN) == 3.0e-07
    with pytest.raises(threshold.ThresholdError):
        threshold.read_run_search("search 15 0\nsearch 16 0\n")
    with pytest.raises(threshold.ThresholdError):
        threshold.read_rest("rest_level $&rest_level\n")


def test_replay_output():
    log = "trial_code = 16\ntrial_code = 8\ntrial_code = 12\nfinal_code = 12\ncal_fail = 0\n"
    assert threshold.read_search(log) == (12, 0, [16, 8, 12])


@pytest.mark.parametrize("log", [
    "trial_code = 16\ncal_fail = 0\n",
    "trial_code = 16\nfinal_code = 12\nfinal_code = 13\ncal_fail = 0\n",
    "trial_code = 16\nfinal_code = x\ncal_fail = x\n",
    "final_code = 12\ncal_fail = 0\n",
    "",
])
def test_replay_output_missing_fails(log):
    with pytest.raises(threshold.ThresholdError):
        threshold.read_search(log)


def test_sweep_line_in_order():
    reference, top, trip, release = threshold.read_sweep(RUN)
    assert (reference, top, trip, release) == (0.0416, 0.0428, 0.0122, 0.0109)


@pytest.mark.parametrize("log", [
    "sweep 0.0416 0.0428 $&det_p_trip $&det_p_release\n",
    "sweep 0.0416 0.0428 0.0122\n",
    "",
])
def test_sweep_without_a_trip_fails(log):
    with pytest.raises(threshold.ThresholdError):
        threshold.read_sweep(log)
