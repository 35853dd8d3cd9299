import os
import shutil
import subprocess
import tempfile
from pathlib import Path


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise SimulationError(f"no ihp-sg13g2 kit under {root}")
    return path


def run(deck, outputs=(), timeout=120, folder=None, name="deck.sp"):
    """Run a deck and return its stdout and the named output files.

    With no folder the run gets a temporary one; a given folder keeps the deck, the log and
    the outputs for inspection.
    """
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="daywur_") as scratch:
            return run(deck, outputs, timeout, Path(scratch), name)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the path")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / name).write_text(deck)
    for stale in outputs:
        (folder / stale).unlink(missing_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / Path(name).with_suffix(".log")).write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}\n{log[-2000:]}")
    for marker in ("Timestep too small", "simulation(s) aborted", "Error:"):
        if marker in log:
            raise SimulationError(f"ngspice reported '{marker}'\n{log[-2000:]}")
    files = {}
    for output in outputs:
        path = folder / output
        if not path.is_file():
            raise SimulationError(f"ngspice wrote no {output}")
        files[output] = path.read_text()
    return log, files


def read_columns(text, count):
    """Read wrdata output, whose columns come in (scale, value) pairs, as `count` value columns."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * count:
            raise SimulationError(f"line {number} has {len(fields)} fields, expected {2 * count}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SimulationError(f"line {number} is not numeric") from error
        rows.append([values[0]] + values[1::2])
    if not rows:
        raise SimulationError("no rows in simulator output")
    return rows


def read_figures(log, names):
    """Pick 'name = number' lines out of a log, every name required."""
    found = {}
    for line in log.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            try:
                found[name.strip()] = float(value)
            except ValueError as error:
                raise SimulationError(f"{name.strip()} has no number: '{value}'") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"missing figures: {', '.join(missing[:5])}")
    return found
