"""CPU counts of the bench runs"""

import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

# lines that rusage accept rejected totiter time prints
FIELDS = {
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Total iterations",
    "seconds": "Total analysis time (seconds)",
}
NUMBER = r"([-+0-9.eE]+)\s*$"
# benches without a transient, whose decks print the analysis time alone
TIME_ONLY = ("nf", "model")


class CountError(ValueError):
    pass


@dataclass(frozen=True)
class Counts:
    accepted: int = 0
    rejected: int = 0
    iterations: int = 0
    seconds: float = 0.0

    def __add__(self, other):
        return Counts(self.accepted + other.accepted, self.rejected + other.rejected,
                      self.iterations + other.iterations, self.seconds + other.seconds)


def read_counts(text, name="log", time_only=False):
    """The last rusage counts of an ngspice log."""
    values = {}
    for field, label in FIELDS.items():
        found = re.findall(rf"^{re.escape(label)} = {NUMBER}", text, re.MULTILINE)
        if not found and time_only and field != "seconds":
            continue
        if not found:
            raise CountError(f"{name}: no '{label}' line")
        try:
            number = float(found[-1])
        except ValueError as error:
            raise CountError(f"{name}: '{label} = {found[-1]}' is not a number") from error
        if number < 0:
            raise CountError(f"{name}: '{label}' is negative")
        values[field] = number if field == "seconds" else int(number)
        if field != "seconds" and number != values[field]:
            raise CountError(f"{name}: '{label}' is not a whole number")
    return Counts(**values)


def ngspice_logs(folder):
    """The ngspice logs of a sign-off run folder, without the sign-off's own."""
    for log in sorted(Path(folder).glob("**/spec/*/*/*.log")):
        if log.name not in ("post.log", "command.log"):
            yield log


def run_counts(folder):
    """Map bench -> [(run folder/log, Counts)]; a log without counts raises CountError."""
    counts = defaultdict(list)
    for log in ngspice_logs(folder):
        bench = log.parent.parent.name
        text = log.read_text(errors="replace")
        counts[bench].append((f"{log.parent.name}/{log.stem}",
                              read_counts(text, log, time_only=bench in TIME_ONLY)))
    return dict(counts)


def totals(counts):
    """Map (bench, corner) -> (number of runs, summed Counts, longest run in seconds)."""
    sums = {}
    for bench, runs in counts.items():
        for run, run_total in runs:
            key = (bench, run.split("/")[0])
            number, total, longest = sums.get(key, (0, Counts(), 0.0))
            sums[key] = (number + 1, total + run_total, max(longest, run_total.seconds))
    return sums


def reference(deck, folder):
    """Run the fixed reference deck once; its Counts and the CPU seconds ngspice used."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck, folder / "reference.sp")
    print(f"cpu: running {deck} in {folder}", file=sys.stderr, flush=True)
    before = os.times()
    with open(folder / "reference.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    after = os.times()
    if result.returncode != 0:
        raise CountError(f"ngspice failed on {deck} (exit {result.returncode})")
    seconds = max(0.0, after.children_user + after.children_system
                  - before.children_user - before.children_system)
    counts = read_counts((folder / "reference.log").read_text(errors="replace"), deck)
    if counts.accepted == 0:
        raise CountError(f"{deck} accepted no time points")
    return counts, seconds


def main(argv):
    if len(argv) == 4 and argv[1] == "--reference":
        try:
            counts, seconds = reference(argv[2], argv[3])
        except (CountError, OSError) as error:
            print(f"cpu: {error}", file=sys.stderr)
            return 1
        print(f"reference: {seconds:.1f} CPU s, {counts.accepted} accepted and "
              f"{counts.rejected} rejected time points, {counts.iterations} Newton "
              f"iterations, {counts.seconds:.1f} s of analysis, "
              f"{1e3 * counts.seconds / counts.accepted:.3f} ms an accepted point")
        return 0
    if len(argv) != 2:
        print("usage: python3 -m delmix.cpu RUN_FOLDER\n"
              "       python3 -m delmix.cpu --reference DECK FOLDER", file=sys.stderr)
        return 2
    print(f"cpu: reading the ngspice logs under {argv[1]}", file=sys.stderr)
    try:
        counts = run_counts(argv[1])
    except CountError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    if not counts:
        print(f"cpu: no ngspice logs under {argv[1]}", file=sys.stderr)
        return 1
    print("| Bench | Corner | Runs | Accepted time points | Rejected time points "
          "| Newton iterations | CPU seconds | Longest run (s) |")
    print("|---|---|---|---|---|---|---|---|")
    for (bench, corner), (number, total, longest) in sorted(totals(counts).items()):
        print(f"| {bench} | {corner} | {number} | {total.accepted} | {total.rejected} "
              f"| {total.iterations} | {total.seconds:.0f} | {longest:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
