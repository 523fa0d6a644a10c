# ---------------------------------------------------------------------------
# line_bench.py    Line bench: search deck, then lock, offsets, supply and sweep decks
# ---------------------------------------------------------------------------

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gemlin import line_post, spice_io
from gemlin.ngspice import Deck, SimulationError

LEVELS       = ()
SEARCH_DECK  = "benches/line_search.sp"
LOCK_DECK    = "benches/line_lock.sp"
OFFSET_DECK  = "benches/line_offsets.sp"
SUPPLY_DECK  = "benches/line_supply.sp"
SWEEP_DECK   = "benches/line_sweep.sp"
BANDS        = 32
SWEEP_DECKS  = 4
BAND_LIST    = re.compile(r"^set bands = \(.*\)$", re.MULTILINE)
SEARCHED     = {"mismatch": "mismatch_sample", "code": "lock_band", "centre": "centre_ps"}
LOCK_VDIFF   = re.compile(r"^(\.param vd=)0( .*)$", re.MULTILINE)
START_LEVEL  = "set start_level = 1\n"


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def deal(bands=BANDS, decks=SWEEP_DECKS):
    """Bands of each sweep deck, dealt in turn so that every deck gets slow and fast ones."""
    return [list(range(first, bands, decks)) for first in range(decks)]


def deck_text(template, includes, bands=None):
    """A deck file with the corner's includes after its title line, and its own band list."""
    title, _, body = template.partition("\n")
    if bands is not None:
        body, count = BAND_LIST.subn("set bands = ( %s )" % " ".join(str(band) for band in bands), body)
        if count != 1:
            raise SimulationError("the sweep deck holds %d band lists, not one" % count)
    return "%s\n%s\n%s" % (title, includes, body)


def searched_text(template, found, names):
    """A lock or sweep deck given the search deck's band, centre and mismatch flag.

    Each of the named shell variables stands in the template as one line
    "set NAME = 0", which is replaced by the search deck's figure.
    """
    text = template
    for name in names:
        value = found[SEARCHED[name]]
        value = "%.6e" % (value * 1e-12) if name == "centre" else "%d" % value
        text, count = re.subn(r"^set %s = 0$" % name, "set %s = %s" % (name, value), text, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError("the deck holds %d lines 'set %s = 0', not one" % (count, name))
    return text


def offset_text(template, includes, vdiff_mv, deck="offsets"):
    """The offsets or supply deck held at the Vdiff that the lock deck found."""
    text, count = LOCK_VDIFF.subn(r"\g<1>%.6e\g<2>" % (vdiff_mv * 1e-3), template)
    if count != 1:
        raise SimulationError("the %s deck holds %d vd parameters, not one" % (deck, count))
    return deck_text(text, includes)


def run(deck, text, name):
    """Run one deck and return the lines it printed."""
    deck.run(text, name)
    return (deck.folder / (name + ".log")).read_text()


# ---------------------------------------------------------------------------
# Merging the printed lines
# ---------------------------------------------------------------------------

def figure_lines(log):
    return [line.strip() for line in log.splitlines() if spice_io.FIGURE.match(line)]


def sweep_lines(log):
    return [line.strip() for line in log.splitlines() if line_post.SWEEP.match(line)]


def merge(search_log, lock_log, offset_log, supply_log, sweep_logs, bands=BANDS):
    """The search, lock, offsets and supply decks' figures, then every band's sweep lines in band order."""
    by_band = {}
    for log in sweep_logs:
        for line in sweep_lines(log):
            band = int(line_post.SWEEP.match(line).group(1))
            by_band.setdefault(band, []).append(line)
    lines = [line for log in (search_log, lock_log, offset_log, supply_log) for line in figure_lines(log)]
    if sweep_logs:
        missing = [band for band in range(bands) if band not in by_band]
        if missing:
            raise SimulationError("the sweep printed no delay for bands %s" % missing)
        for band in range(bands):
            lines += by_band[band]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

MODES = {(): "full", ("lock",): "lock", ("start",): "start"}


def main(argv):
    """Run the line bench; with the argument lock, the lock point alone; with start, the lock point and start level.

    The drawn line's own configuration judges only the spacing, which the
    lock point gives, so it leaves the offsets, the supply sensitivity and
    the band sweeps to the models run. No row judges the start level, which
    the loop presets from its own level, so it runs outside CI (make start).
    """
    mode = MODES.get(tuple(argv))
    if mode is None:
        raise SimulationError("usage: python3 -m gemlin.line_bench [lock | start]")
    full = mode == "full"
    started = time.time()
    deck = Deck.from_environment(LEVELS)
    root = Path.cwd()

    # The band search and the centre run once; the lock deck and the sweep
    # decks start from what they found. A mismatch sample runs no sweep and
    # no supply deck, since no row judges their figures under mismatch.
    search_log = run(deck, deck_text((root / SEARCH_DECK).read_text(), deck.includes), "line_search")
    found = spice_io.require(spice_io.read_figures(search_log), list(SEARCHED.values()))
    nominal = found["mismatch_sample"] == 0

    lock_text = deck_text(searched_text((root / LOCK_DECK).read_text(), found, ["mismatch", "code", "centre"]),
                          deck.includes)
    if lock_text.count(START_LEVEL) != 1:
        raise SimulationError("the lock deck holds no single start-level switch")
    if mode != "start":
        lock_text = lock_text.replace(START_LEVEL, "set start_level = 0\n")
    offset_template = (root / OFFSET_DECK).read_text()
    supply_template = searched_text((root / SUPPLY_DECK).read_text(), found, ["code"]) \
        if nominal and full else None
    sweep_template = searched_text((root / SWEEP_DECK).read_text(), found, ["code", "centre"])
    sweep_texts = [deck_text(sweep_template, deck.includes, bands) for bands in deal()] \
        if nominal and full else []

    # The supply deck takes the lock deck's worker, beside the offsets deck.
    with ThreadPoolExecutor(max_workers=1 + SWEEP_DECKS) as pool:
        lock_job = pool.submit(run, deck, lock_text, "line_lock")
        sweep_jobs = [pool.submit(run, deck, text, "line_sweep_%d" % index) for index, text in enumerate(sweep_texts)]
        lock_log = lock_job.result()
        lock = spice_io.require(spice_io.read_figures(lock_log), ["lock_vdiff_mv"])
        supply_job = None if supply_template is None else \
            pool.submit(run, deck, offset_text(supply_template, deck.includes, lock["lock_vdiff_mv"], "supply"),
                        "line_supply")
        offset_log = "" if not full else \
            run(deck, offset_text(offset_template, deck.includes, lock["lock_vdiff_mv"]), "line_offsets")
        supply_log = "" if supply_job is None else supply_job.result()
        sweep_logs = [job.result() for job in sweep_jobs]

    decks = (3 if full else 2) + (supply_job is not None) + len(sweep_logs)
    log = merge(search_log, lock_log, offset_log, supply_log, sweep_logs)
    (deck.folder / "line.log").write_text(log)
    sys.stdout.write(log)

    figures = line_post.figures(deck.folder, deck.vdd, deck.corner, log, sweeps=full, offsets=full,
                                supply=full, source=deck.source)
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    print("line bench: %d decks in %.0f s, %.0f s of processor time"
          % (decks, time.time() - started, sum(deck.processor.values())))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, ValueError, OSError) as error:
        print("line bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
