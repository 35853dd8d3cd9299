import os

import pytest

from daywur.walltime import WalltimeError, run_times


def make_run(root, bench, corner, start, end, names=("run.sp", "run.log")):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    deck = folder / names[0]
    log = folder / names[1]
    deck.write_text("* deck\n")
    log.write_text("log\n")
    os.utime(deck, (start, start))
    os.utime(log, (end, end))


def test_known_times_slowest_first(tmp_path):
    make_run(tmp_path, "noise", "tt", 1000.0, 1012.5)
    make_run(tmp_path, "wake_0110", "tt", 1000.0, 1300.0)
    make_run(tmp_path, "wake_0110", "ss_cold", 2000.0, 2150.0)
    rows = run_times(tmp_path)
    assert rows == [("wake_0110", "tt", 300.0), ("wake_0110", "ss_cold", 150.0), ("noise", "tt", 12.5)]


def test_command_runs_are_timed_too(tmp_path):
    make_run(tmp_path, "threshold", "tt_sample_1", 1000.0, 1090.0, names=("command.log.cmd", "command.log"))
    make_run(tmp_path, "dac", "tt", 1000.0, 1004.0)
    assert run_times(tmp_path) == [("threshold", "tt_sample_1", 90.0), ("dac", "tt", 4.0)]


def test_command_run_without_log_fails(tmp_path):
    make_run(tmp_path, "threshold", "tt", 1000.0, 1090.0, names=("command.log.cmd", "command.log"))
    (tmp_path / "spec" / "threshold" / "tt" / "command.log").unlink()
    with pytest.raises(WalltimeError):
        run_times(tmp_path)


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "dac", "tt", 1000.0, 1001.0)
    (tmp_path / "spec" / "dac" / "tt" / "run.log").unlink()
    with pytest.raises(WalltimeError):
        run_times(tmp_path)


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path, "dac", "tt", 1000.0, 900.0)
    with pytest.raises(WalltimeError):
        run_times(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(WalltimeError):
        run_times(tmp_path)
    with pytest.raises(WalltimeError):
        run_times(tmp_path / "absent")


def test_report_sums_every_folder(tmp_path, capsys):
    from daywur.walltime import main

    make_run(tmp_path / "daywur", "wake_0110", "tt", 1000.0, 1600.0)
    make_run(tmp_path / "core", "delay_line", "ff_hot", 1000.0, 1030.0)
    assert main([str(tmp_path / "daywur"), str(tmp_path / "core")]) == 0
    assert "bench CPU time in all folders: 630.0 s (10.5 CPU-minutes)" in capsys.readouterr().out


def test_report_fails_on_one_empty_folder(tmp_path):
    from daywur.walltime import main

    make_run(tmp_path / "daywur", "dac", "tt", 1000.0, 1004.0)
    (tmp_path / "core").mkdir()
    assert main([str(tmp_path / "daywur"), str(tmp_path / "core")]) == 1
