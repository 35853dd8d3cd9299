"""Wall time of every bench run that signoff left under a build folder.

The time of a run is taken from its folder: from the deck (run.sp, or command.log.cmd for a
command bench, written when the run starts) to the log (run.log or command.log, written last).
Every run is one ngspice thread, so the sum is the CPU time that the runs took.
"""

import argparse
import sys
from pathlib import Path


class WalltimeError(Exception):
    pass


def run_times(root):
    """(bench, corner, seconds) for every run folder below root, slowest first."""
    root = Path(root)
    if not root.is_dir():
        raise WalltimeError(f"{root} is not a folder, so no run can be timed")
    rows = []
    starts = [(deck, "run.log") for deck in root.glob("**/spec/*/*/run.sp")]
    starts += [(command, "command.log") for command in root.glob("**/spec/*/*/command.log.cmd")]
    for deck, log_name in sorted(starts):
        log = deck.with_name(log_name)
        if not log.exists():
            raise WalltimeError(f"{deck.parent} has a deck but no log")
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        if seconds < 0:
            raise WalltimeError(f"{deck.parent}: the log is older than the deck")
        rows.append((deck.parent.parent.name, deck.parent.name, seconds))
    if not rows:
        raise WalltimeError(f"no run folder under {root}")
    rows.sort(key=lambda row: (-row[2], row[0], row[1]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", help="a build folder of signoff, such as build/signoff/daywur")
    args = parser.parse_args(argv)
    try:
        rows = run_times(args.root)
    except WalltimeError as error:
        print(f"walltime: {error}", file=sys.stderr)
        return 1
    print("bench wall times")
    for bench, corner, seconds in rows:
        print(f"  {bench:<14} {corner:<24} {seconds:8.1f} s")
    print("bench CPU times")
    totals = {}
    for bench, _, seconds in rows:
        totals[bench] = totals.get(bench, 0.0) + seconds
    for bench, seconds in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"  {bench:<14} {seconds:8.1f} s")
    print(f"  {'all runs':<14} {sum(row[2] for row in rows):8.1f} s of CPU in one thread each")
    return 0


if __name__ == "__main__":
    sys.exit(main())
