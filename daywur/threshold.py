"""Trim search on the transistors: det at every code, the SAR's decisions, the trip of the final code."""

import re

CODES = 32


class ThresholdError(ValueError):
    pass


def det_mask(levels, vdd):
    """Bit k set where det is above mid-rail at code k, as the SAR's synchroniser reads it."""
    if sorted(levels) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(levels))
        raise ThresholdError(f"det levels missing at codes {missing}")
    mask = 0
    for code, level in levels.items():
        if level > vdd / 2:
            mask |= 1 << code
    return mask


def level_rows(log):
    """Rows of the 'level CODE DET DET_N DET_P' lines of a log."""
    rows = []
    for line in log.splitlines():
        if line.startswith("level "):
            try:
                rows.append([float(word) for word in line.split()[1:]])
            except ValueError as error:
                raise ThresholdError(f"garbled level line: '{line}'") from error
    return rows


def read_levels(rows):
    """det, det_n and det_p at each code, from rows of (code, det, det_n, det_p) of a code sweep."""
    levels = {}
    for row in rows:
        if len(row) != 4:
            raise ThresholdError(f"a level row has {len(row)} columns, expected 4")
        code = round(row[0])
        if abs(row[0] - code) > 1e-6 or not 0 <= code < CODES:
            raise ThresholdError(f"code {row[0]} is not a whole code of the dac")
        if code in levels:
            raise ThresholdError(f"code {code} appears twice")
        levels[code] = tuple(row[1:])
    return levels


def read_search(log):
    """Final code, cal_fail and the codes visited, from the search bench's output."""
    visited = [int(code) for code in re.findall(r"(?m)^visited = (\d+)$", log)]
    final = re.findall(r"(?m)^final_code = (\d+)$", log)
    fail = re.findall(r"(?m)^cal_fail = ([01])$", log)
    if len(final) != 1 or len(fail) != 1 or not visited:
        raise ThresholdError("the search printed no single final code, cal_fail and visited codes")
    return int(final[0]), int(fail[0]), visited


def read_start(log):
    """The figures of a run's single 'start' line, which another run of the same sample repeats."""
    values = [line.split()[1:] for line in log.splitlines() if line.startswith("start ")]
    if len(values) != 1 or not values[0]:
        raise ThresholdError("the run printed no single start line")
    try:
        return tuple(float(value) for value in values[0])
    except ValueError as error:
        raise ThresholdError(f"garbled start line: 'start {' '.join(values[0])}'") from error


def read_sweep(log):
    """det_n, the top of det_p, and det_p at det's rise and fall, from the sweep's 'sweep' line."""
    lines = [line.split() for line in log.splitlines() if line.startswith("sweep ")]
    if len(lines) != 1 or len(lines[0]) != 5:
        raise ThresholdError("the sweep printed no single line of four figures, so det did not trip and release")
    try:
        return tuple(float(word) for word in lines[0][1:])
    except ValueError as error:
        raise ThresholdError(f"garbled sweep line: '{' '.join(lines[0])}'") from error
