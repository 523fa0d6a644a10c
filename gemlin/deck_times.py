# ---------------------------------------------------------------------------
# deck_times.py    Processor time of every recorded deck of a sign-off run
# ---------------------------------------------------------------------------
"""Sum the run_times.txt files that gemlin.ngspice writes beside each deck.

Usage: python3 -m gemlin.deck_times [SIGNOFF_DIR] [--total SECONDS]

SIGNOFF_DIR is a sign-off run's folder (default build/signoff). The table
gives, for each bench and corner, the processor time of each kind of deck
(a deck's name less its trailing band, trial or index numbers); the mismatch
samples of one corner are summed into one line. Decks that signoff runs by
itself (the plain-deck benches) and the tools outside ngspice keep no such
record; with --total, the run's whole processor time (the second line of
the shell's times at the end of .ci/run, user plus system), the remainder
is given as one line that says so.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^(\S+)\s+([0-9.]+) s\s+([0-9.]+) s cpu\s*$")
SAMPLE = re.compile(r"^(.*)_sample_\d+$")
NUMBERS = re.compile(r"(_\d+)+$")


def read_times(path):
    """(deck name, wall s, processor s) of every line of one run_times.txt; an unread line fails."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        found = LINE.match(line)
        if not found:
            raise ValueError("%s:%d: unread line %r" % (path, number, line))
        rows.append((found.group(1), float(found.group(2)), float(found.group(3))))
    return rows


def collect(root):
    """{(design, bench, corner): {deck kind: [count, processor s]}} over every run_times.txt under root."""
    table = defaultdict(lambda: defaultdict(lambda: [0, 0.0]))
    files = sorted(Path(root).glob("**/run_times.txt"))
    if not files:
        raise ValueError("no run_times.txt under %s" % root)
    for path in files:
        parts = path.relative_to(root).parts
        # DESIGN/spec/BENCH/CORNER/run_times.txt, or DESIGN/faults/FAULT/run/spec/BENCH/CORNER/...
        design = parts[0]
        bench = parts[-3]
        if "faults" in parts:
            bench = "%s in %s" % (bench, parts[parts.index("faults") + 1])
        corner = parts[-2]
        sample = SAMPLE.match(corner)
        if sample:
            corner = sample.group(1) + " samples"
        for name, _, processor in read_times(path):
            entry = table[(design, bench, corner)][NUMBERS.sub("", name)]
            entry[0] += 1
            entry[1] += processor
    return table


def rst_table(table, total=None):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Design, bench", "     - Corner", "     - Decks (runs, processor s)", "     - Processor s"]
    recorded = 0.0
    for (design, bench, corner), kinds in sorted(table.items()):
        seconds = sum(entry[1] for entry in kinds.values())
        recorded += seconds
        decks = ", ".join("%s (%d, %.0f)" % (kind, entry[0], entry[1])
                          for kind, entry in sorted(kinds.items(), key=lambda item: -item[1][1]))
        lines += ["   * - %s, %s" % (design, bench), "     - %s" % corner, "     - %s" % decks,
                  "     - %.0f" % seconds]
    lines += ["   * - recorded decks", "     -", "     -", "     - %.0f" % recorded]
    if total is not None:
        lines += ["   * - the rest of the run, not recorded deck by deck (the whole run's processor "
                  "time less the recorded decks)", "     -", "     -", "     - %.0f" % (total - recorded)]
    return "\n".join(lines) + "\n"


def main(argv):
    args = list(argv)
    total = None
    if "--total" in args:
        at = args.index("--total")
        total = float(args[at + 1])
        del args[at:at + 2]
    root = Path(args[0] if args else "build/signoff")
    print(rst_table(collect(root), total), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
