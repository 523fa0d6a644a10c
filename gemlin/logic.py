# ---------------------------------------------------------------------------
# logic.py    Controller reset test and closed-loop bench
# ---------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT       = Path(__file__).resolve().parents[1]
BENCHES    = ROOT / "benches" / "logic"
CASES      = ROOT / "tests" / "cases"
TOP        = "gemlin_ctrl"
STATES     = 9
TIMEOUT    = 1800
VOTES      = 8
FIGURE     = re.compile(r"^([a-z_0-9]+) = (\S+)$")
WARNING    = re.compile(r"\bwarning\b", re.IGNORECASE)
NOTE       = re.compile(r"^\S+:\d+:\s+:(.*)$")


class LogicError(RuntimeError):
    pass


class NoLock(LogicError):
    """The controller ran around the model and never asserted lock."""


def sources(rtl=None):
    folder = Path(rtl) if rtl else ROOT / "rtl"
    files = sorted(folder.glob("*.sv"))
    if not files:
        raise LogicError("no RTL under %s" % folder)
    return files


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def parse_figures(text, names):
    """Integer figures printed as "name = N", each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError("%s printed twice" % name)
        if not re.fullmatch(r"\d+", value):
            raise LogicError("%s = %s is not a count" % (name, value))
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError("no figure %s" % ", ".join(missing))
    return found


def read_results(path):
    """The bench's result file: every check with a verdict, and the run complete."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LogicError("no bench results in %s (%s)" % (path, error)) from error
    if not isinstance(data, dict) or data.get("complete") is not True:
        raise LogicError("bench results in %s are incomplete" % path)
    checks = data.get("checks")
    times = data.get("lock_times")
    if not isinstance(checks, list) or not checks or not isinstance(times, list):
        raise LogicError("bench results in %s hold no checks" % path)
    for check in checks:
        if not (isinstance(check, dict) and isinstance(check.get("passed"), bool)
                and isinstance(check.get("case"), str) and isinstance(check.get("check"), str)):
            raise LogicError("garbled check %r" % (check,))
    for entry in times:
        seconds = entry.get("seconds") if isinstance(entry, dict) else None
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not seconds > 0:
            raise LogicError("garbled lock time %r" % (entry,))
    votes = data.get("votes")
    if not isinstance(votes, list):
        raise LogicError("bench results in %s hold no votes" % path)
    for vote in votes:
        count = vote.get("count") if isinstance(vote, dict) else None
        if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= VOTES \
                or vote.get("kind") not in ("search", "guard") or not isinstance(vote.get("decision"), bool):
            raise LogicError("garbled vote %r" % (vote,))
    return data


def misses(results):
    return [check for check in results["checks"] if not check["passed"]]


def vote_counts(results):
    """Number of votes by how many of their eight samples read too fast or passed the guard."""
    counts = [0] * (VOTES + 1)
    for vote in results["votes"]:
        counts[vote["count"]] += 1
    return counts


def split_votes(results):
    return sum(vote_counts(results)[1:VOTES])


def lock_time_name(entry):
    corner = re.sub(r"[^a-z0-9]+", "_", str(entry.get("corner", "")).lower()).strip("_")
    return "lock_time_%s_%d_us" % (corner, round(entry["frequency_hz"] / 1e6))


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError("%s: %s" % (command[0], error)) from error
    (Path(folder) / log).write_text(done.stdout + done.stderr)
    return done


def compiler_warnings(text):
    """Warning lines of Icarus, each with the note lines that follow it."""
    found = []
    for line in text.splitlines():
        note = NOTE.match(line)
        if WARNING.search(line):
            found.append(line.strip())
        elif note and found:
            found[-1] += " " + note.group(1).strip()
    return found


def reset_test(folder, rtl=None):
    """The reset test on the RTL in rtl (default the project's), compiled with every warning.

    Icarus reports a port bound to a signal of another width only as a
    warning, and only under -Wall, so any warning of the compiler is a miss
    of the reset test.
    """
    image = Path(folder) / "reset_test.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", "reset_test",
               str(BENCHES / "reset_test.sv")] + [str(path) for path in sources(rtl)]
    done = run(command, folder, "reset_compile.log")
    if done.returncode != 0:
        raise LogicError("reset test does not compile:\n%s" % done.stderr.strip())
    warnings = compiler_warnings(done.stdout + done.stderr)
    done = run(["vvp", "-n", str(image)], folder, "reset_test.log")
    if done.returncode != 0:
        raise LogicError("reset test failed:\n%s" % (done.stdout + done.stderr).strip()[-2000:])
    figures = reset_figures(done.stdout)
    figures["misses"] += ["miss: compiler %s" % warning for warning in warnings]
    return figures


def reset_figures(text):
    """Figures of the reset test, with each step that missed and a short state coverage as misses."""
    figures = parse_figures(text, ("reset_unknowns", "states_covered", "reset_misses"))
    figures["misses"] = [line.strip() for line in text.splitlines() if line.strip().startswith("miss: ")]
    if len(figures["misses"]) != figures["reset_misses"]:
        raise LogicError("reset test counts %d misses but lists %d" % (figures["reset_misses"], len(figures["misses"])))
    if figures["states_covered"] < STATES:
        figures["misses"].append("miss: reset test covers %d of %d states" % (figures["states_covered"], STATES))
    return figures


# ---------------------------------------------------------------------------
# Closed-loop bench
# ---------------------------------------------------------------------------

def run_bench(folder, parameters=(), frequency=None, rtl=None):
    from cocotb_tools.runner import get_results, get_runner

    folder = Path(folder)
    results = folder / "bench_results.json"
    results.unlink(missing_ok=True)
    build = folder / "sim_build"
    runner = get_runner("icarus")
    for path in (str(BENCHES), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {"GEMLIN_RESULTS": str(results),
                   "GEMLIN_PARAMETERS": os.pathsep.join(str(Path(path).resolve()) for path in parameters)}
    if frequency:
        environment["GEMLIN_FREQUENCY"] = repr(float(frequency))
    try:
        runner.build(sources=sources(rtl), hdl_toplevel=TOP, build_dir=build, always=True,
                     log_file=folder / "bench_build.log")
        xml = runner.test(test_module="ctrl_bench", hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                          extra_env=environment, log_file=folder / "bench.log")
    except Exception as error:
        raise LogicError("cocotb bench did not run: %s" % error) from error
    tests, failed = get_results(xml)
    if tests != 1 or failed:
        raise LogicError("cocotb test failed; see %s" % (folder / "bench.log"))
    return read_results(results)


def corner_parameters(folder=CASES):
    """Parameter sets of the model bench in tests/cases; any that does not load stops the bench."""
    from gemlin.model import Parameters

    found = []
    for path in sorted(Path(folder).glob("*.json")):
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError):
            continue
        if not (isinstance(data, dict) and "corner" in data and "tuning" in data):
            continue
        try:
            Parameters.load(path)
        except (ValueError, TypeError, KeyError) as error:
            raise LogicError("parameter set %s does not load: %s" % (path, error)) from error
        found.append(str(path))
    return found


def lock_time(parameters_path, frequency_hz):
    """Seconds from reset to locked, gemlin_ctrl around the model with default registers."""
    if not Path(parameters_path).is_file():
        raise LogicError("no parameter set %s" % parameters_path)
    folder = work_folder() / ("lock_time_%d" % round(frequency_hz / 1e6))
    folder.mkdir(parents=True, exist_ok=True)
    results = run_bench(folder, [parameters_path], frequency_hz)
    if misses(results) or not results["lock_times"]:
        raise NoLock("no lock at %.0f MHz with %s" % (frequency_hz / 1e6, parameters_path))
    return results["lock_times"][0]["seconds"]


# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------

def main():
    folder = work_folder()
    ok = True
    reset_misses = []

    try:
        figures = reset_test(folder)
        print("states_covered = %d" % figures["states_covered"])
        print("reset_unknowns = %d" % figures["reset_unknowns"])
        reset_misses = figures["misses"]
        for line in reset_misses:
            print("reset test %s" % line)
    except LogicError as error:
        print("reset test could not run: %s" % error)
        ok = False

    try:
        corners = corner_parameters()
        if not corners:
            print("parameters: Parameters.plan(), the plan's design values (no corner set in tests/cases)")
        results = run_bench(folder, corners)
        for entry in results["parameters"]:
            print("parameters %s: %s" % (entry["name"], entry["run"]))
        for entry in results["lock_times"]:
            print("%s = %.3f" % (lock_time_name(entry), entry["seconds"] * 1e6))
        counts = vote_counts(results)
        print("split_votes = %d" % split_votes(results))
        print("votes %d, by samples for and against: %s" % (
            sum(counts), ", ".join("%d:%d %d" % (k, VOTES - k, n) for k, n in reversed(list(enumerate(counts))))))
        for check in misses(results):
            detail = " (%s)" % check["detail"] if check.get("detail") else ""
            print("miss: %s: %s%s" % (check["case"], check["check"], detail))
        print("checks = %d" % (len(results["checks"]) + len(reset_misses)))
        if ok:
            print("failures = %d" % (len(misses(results)) + len(reset_misses)))
    except LogicError as error:
        print("cocotb bench could not run: %s" % error)
        ok = False

    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
