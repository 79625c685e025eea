#!/usr/bin/env python3
"""The whole channel at the typical corner, bench by bench.

Usage: python3 tools/typical.py [BENCH ...]
"""

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/delmix.toml"
BENCHES = ("gain", "nf", "stability", "startup", "cancel")
# seconds between looks at the run folders
POLL = 5


class Follower:
    """Print what the run folders of one bench add while it runs."""

    def __init__(self, folder, bench):
        self.folder = folder
        self.bench = bench
        self.lines = {}
        self.seen_runs = set()
        self.finished_runs = set()

    def poll(self):
        for log in sorted(self.folder.glob("spec/*/*/*.log")):
            run = f"{log.parent.name}/{log.stem}"
            if log.name in ("command.log", "post.log"):
                self.print_new_lines(log)
            elif log.name == "run.log" or log.with_suffix(".sp").exists():
                text = log.read_text(errors="replace")
                if run not in self.seen_runs:
                    self.seen_runs.add(run)
                    print(f"  {self.bench}: ngspice {run} running", flush=True)
                if run not in self.finished_runs and "Total analysis time" in text:
                    self.finished_runs.add(run)
                    print(f"  {self.bench}: ngspice {run} done", flush=True)

    def print_new_lines(self, log):
        lines = log.read_text(errors="replace").splitlines()
        start = self.lines.get(log, 0)
        for line in lines[start:]:
            print(f"  {line}", flush=True)
        self.lines[log] = len(lines)


def run(bench):
    out = ROOT / "build" / "typical" / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--at", "temp=27",
               "--samples", "0", "--out", str(out.relative_to(ROOT))]
    print(f"== {bench} at tt, 27 C: {' '.join(command)}", flush=True)
    started = time.monotonic()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    follower = Follower(out, bench)
    while process.poll() is None:
        time.sleep(POLL)
        follower.poll()
    follower.poll()
    output = process.stdout.read()
    print(output, end="", flush=True)
    print(f"== {bench} finished in {time.monotonic() - started:.0f} s, exit {process.returncode}",
          flush=True)
    return (out / "spec" / "table.md").exists()


def main(argv):
    benches = argv[1:] or BENCHES
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        print(f"unknown bench: {', '.join(unknown)}", file=sys.stderr)
        return 2
    missing = [bench for bench in benches if not run(bench)]
    if missing:
        print(f"no figures from: {', '.join(missing)}")
        return 1
    print("Every bench ran. signoff run judges the unmet rows above against signoff/pending.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
