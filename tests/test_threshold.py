import pytest

from daywur import threshold

RUN = """trial 0 16 1.2e-07 0.0484
trial 1 8 1.2 0.0239
trial 2 12 3.1e-07 0.0359
search 15 0
rest_level 3.0e-07
sweep 0.0416 0.0428 0.0310 0.0122 0.0109
step 0 15 1.5e-07 0.0416 0.0415
step 1 14 2.1e-07 0.0388 0.0387
step 2 13 1.9e-07 0.0360 0.0361
step 3 12 3.4e-07 0.0331 0.0330
step 4 11 2.6e-07 0.0303 0.0304
step 5 10 1.2 0.0275 0.0274
step 6 11 3.0e-07 0.0303 0.0303
"""

HALF = 0.6


def steps(*codes_and_levels):
    return [[index, code, level, 0.03, 0.03] for index, (code, level) in enumerate(codes_and_levels)]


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
    assert threshold.read_sweep(RUN) == (0.0416, 0.0428, 0.0310, 0.0122, 0.0109)


@pytest.mark.parametrize("log", [
    "sweep 0.0416 0.0428 0.031 $&det_p_trip $&det_p_release\n",
    "sweep 0.0416 0.0428 0.031 0.0122\n",
    "sweep 0.0416 0.0428 0.0122 0.0109\n",
    "sweep 0.0416 0.0428 0.031 0.0122 0.0109\nsweep 0.0416 0.0428 0.031 0.0122 0.0109\n",
    "",
])
def test_sweep_without_a_trip_fails(log):
    with pytest.raises(threshold.ThresholdError):
        threshold.read_sweep(log)


def test_static_trips_of_a_run():
    rows = threshold.code_steps(RUN)
    assert [round(row[1]) for row in rows] == [15, 14, 13, 12, 11, 10, 11]
    assert threshold.static_trips(rows, 15, HALF) == (11, 11)
    assert threshold.code_error(15, (11, 11), 4) == 0


def test_static_trips_differ_by_direction():
    rows = steps((15, 0), (14, 0), (13, 1.2), (14, 1.2), (15, 0))
    assert threshold.static_trips(rows, 15, HALF) == (14, 15)


@pytest.mark.parametrize("trips, error", [((11, 12), 1), ((12, 11), 1), ((9, 11), 2), ((11, 9), 2), ((11, 11), 0)])
def test_code_error_takes_the_worst_direction(trips, error):
    assert threshold.code_error(15, trips, 4) == error


@pytest.mark.parametrize("rows, what", [
    (steps((14, 0), (13, 1.2), (14, 0)), "final code"),
    (steps((15, 0), (14, 0), (13, 0)), "never read high"),
    (steps((15, 0), (14, 1.2)), "never read low"),
    (steps((15, 0), (14, 1.2), (15, 1.2)), "never read low"),
    (steps((15, 0), (13, 1.2), (14, 0)), "one code at a time"),
    (steps((15, 0), (14, 1.2), (13, 0)), "one code at a time"),
    (steps((15, 0), (14, 1.2), (15, 0), (16, 0)), "went on after"),
])
def test_static_trips_of_bad_steps_fail(rows, what):
    with pytest.raises(threshold.ThresholdError, match=what):
        threshold.static_trips(rows, 15, HALF)


@pytest.mark.parametrize("log, what", [
    ("step 0 15 1.5e-07 0.0416\n", "figures"),
    ("step 0 15 1.5e-07 0.0416 $&middle_n\n", "garbled"),
    ("step 1 15 1.5e-07 0.0416 0.0415\n", "out of order"),
    ("step 0 14.5 1.5e-07 0.0416 0.0415\n", "whole code"),
    ("trial 0 16 1.2e-07 0.0484\n", "no code step"),
])
def test_garbled_steps_fail(log, what):
    with pytest.raises(threshold.ThresholdError, match=what):
        threshold.code_steps(log)
