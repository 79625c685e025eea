"""CPU seconds of every bench run, read from the sign-off's ngspice logs.

Usage: python3 -m delmix.cpu BUILD_FOLDER
Each ngspice run ends with 'Total analysis time (seconds) = N' (the decks
call rusage time).  A log without that line is listed as unread.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def bench_times(folder):
    """Map bench -> list of (run, seconds or None) from every ngspice log."""
    times = defaultdict(list)
    for log in sorted(Path(folder).glob("**/spec/*/*/*.log")):
        if log.name in ("post.log", "command.log"):
            continue
        bench = log.parent.parent.name
        run = f"{log.parent.name}/{log.stem}"
        found = TIME.findall(log.read_text(errors="replace"))
        times[bench].append((run, float(found[-1]) if found else None))
    return times


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m delmix.cpu BUILD_FOLDER", file=sys.stderr)
        return 2
    times = bench_times(argv[1])
    if not times:
        print(f"no ngspice logs under {argv[1]}", file=sys.stderr)
        return 1
    unread = 0
    print("| Bench | Runs | CPU seconds, total | Longest run (s) |")
    print("|---|---|---|---|")
    for bench, runs in sorted(times.items()):
        read = [seconds for _, seconds in runs if seconds is not None]
        unread += len(runs) - len(read)
        longest = max(read) if read else float("nan")
        print(f"| {bench} | {len(runs)} | {sum(read):.0f} | {longest:.0f} |")
    if unread:
        print(f"{unread} logs had no analysis time", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
