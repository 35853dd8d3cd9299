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


def report(root):
    """Print the runs below one build folder and return their CPU seconds."""
    rows = run_times(root)
    print(f"bench wall times, {root}")
    for bench, corner, seconds in rows:
        print(f"  {bench:<14} {corner:<24} {seconds:8.1f} s")
    print(f"bench CPU times, {root}")
    totals = {}
    for bench, _, seconds in rows:
        totals[bench] = totals.get(bench, 0.0) + seconds
    for bench, seconds in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"  {bench:<14} {seconds:8.1f} s")
    total = sum(row[2] for row in rows)
    print(f"  {'all runs':<14} {total:8.1f} s of CPU in one thread each")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("roots", nargs="+", metavar="root",
                        help="a build folder of signoff, such as build/signoff/daywur")
    args = parser.parse_args(argv)
    total = 0.0
    try:
        for root in args.roots:
            total += report(root)
    except WalltimeError as error:
        print(f"walltime: {error}", file=sys.stderr)
        return 1
    if len(args.roots) > 1:
        print(f"bench CPU time in all folders: {total:.1f} s ({total / 60:.1f} CPU-minutes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
