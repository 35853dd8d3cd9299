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
    """det_n, the tops of det_p and of the probe, and det_p at det's rise and at its fall on the
    falling half, from the sweep's 'sweep' line."""
    lines = [line for line in log.splitlines() if line.startswith("sweep ")]
    if len(lines) != 1:
        raise ThresholdError("the sweep printed no single line of five figures, so det did not trip and release")
    try:
        return tuple(_figures(lines[0], 5))
    except ThresholdError as error:
        raise ThresholdError(f"the sweep did not trip and release: {error}") from error


def code_steps(log):
    """(step, code, det, det_n, det_n a quarter of the hold earlier) of each 'step' line of the
    static trip, in order."""
    rows = [_figures(line, 5) for line in log.splitlines() if line.startswith("step ")]
    if not rows:
        raise ThresholdError("the run printed no code step")
    for index, (step, code, _, _, _) in enumerate(rows):
        if step != index:
            raise ThresholdError(f"step {step:g} is out of order")
        if code != round(code) or not 0 <= code < CODES:
            raise ThresholdError(f"code {code:g} is not a whole code of the dac")
    return rows


def static_trips(rows, start, half):
    """Trip code going down and going up: codes one apart from start, down while det reads low,
    then up from the first high code until det reads low again."""
    codes = [round(row[1]) for row in rows]
    highs = [row[2] > half for row in rows]
    if codes[0] != start:
        raise ThresholdError(f"the steps start at code {codes[0]}, not at the final code {start}")
    if True not in highs:
        raise ThresholdError("det never read high on the way down")
    turn = highs.index(True)
    if turn == len(rows) - 1 or highs[-1]:
        raise ThresholdError("det never read low again on the way up")
    if False in highs[turn + 1:-1]:
        raise ThresholdError("the steps went on after det read low on the way up")
    steps = [later - earlier for earlier, later in zip(codes, codes[1:])]
    if steps != [-1] * turn + [1] * (len(rows) - 1 - turn):
        raise ThresholdError(f"the steps visited {codes}, not one code at a time down and back up")
    return codes[turn] + 1, codes[-1]


def code_error(final, trips, below):
    """Largest distance, in codes, of the final code from each trip code plus the trim's steps."""
    return max(abs(final - trip - below) for trip in trips)
