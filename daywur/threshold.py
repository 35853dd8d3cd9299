"""Trim search on the transistors: the SAR's trials as a run sampled them, the RTL's replay, the trip."""

import re

CODES = 32


class ThresholdError(ValueError):
    pass


def _figures(line, count):
    words = line.split()[1:]
    if len(words) != count:
        raise ThresholdError(f"'{line}' has {len(words)} figures, expected {count}")
    try:
        return [float(word) for word in words]
    except ValueError as error:
        raise ThresholdError(f"garbled line: '{line}'") from error


def trial_rows(log):
    """(trial, code, det, det_n) of each 'trial' line of a run, in order."""
    rows = [_figures(line, 4) for line in log.splitlines() if line.startswith("trial ")]
    if not rows:
        raise ThresholdError("the run printed no trial")
    for index, (trial, code, _, _) in enumerate(rows):
        if trial != index:
            raise ThresholdError(f"trial {trial:g} is out of order")
        if code != round(code) or not 0 <= code < CODES:
            raise ThresholdError(f"code {code:g} is not a whole code of the dac")
    return rows


def read_run_search(log):
    """Final code and cal_fail of the run's own search, from its single 'search' line."""
    lines = [line for line in log.splitlines() if line.startswith("search ")]
    if len(lines) != 1:
        raise ThresholdError("the run printed no single search line")
    code, fail = _figures(lines[0], 2)
    return round(code), round(fail)


def read_rest(log):
    """det_p at rest before the sweep, from the run's single 'rest' line."""
    lines = [line for line in log.splitlines() if line.startswith("rest_level ")]
    if len(lines) != 1:
        raise ThresholdError("the run printed no single rest_level line")
    return _figures(lines[0], 1)[0]


def read_search(log):
    """Final code, cal_fail and the code of each trial, from the RTL's replay."""
    visited = [int(code) for code in re.findall(r"(?m)^trial_code = (\d+)$", log)]
    final = re.findall(r"(?m)^final_code = (\d+)$", log)
    fail = re.findall(r"(?m)^cal_fail = ([01])$", log)
    if len(final) != 1 or len(fail) != 1 or not visited:
        raise ThresholdError("the replay printed no single final code, cal_fail and trial codes")
    return int(final[0]), int(fail[0]), visited


def read_sweep(log):
    """det_n, the top of det_p, and det_p at det's rise and fall, from the sweep's 'sweep' line."""
    lines = [line for line in log.splitlines() if line.startswith("sweep ")]
    if len(lines) != 1:
        raise ThresholdError("the sweep printed no single line of four figures, so det did not trip and release")
    try:
        return tuple(_figures(lines[0], 4))
    except ThresholdError as error:
        raise ThresholdError(f"the sweep did not trip and release: {error}") from error
