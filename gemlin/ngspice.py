# ---------------------------------------------------------------------------
# ngspice.py    Decks run in batch under a signoff corner
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import tempfile
import threading
import time
from pathlib import Path

from gemlin import spice_io

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FAILURE = re.compile(r"\berror\b|aborted|timestep too small|singular matrix", re.IGNORECASE)

# Under CI every corner's benches run at once, with more ngspice runs than
# cores. The loop bench is the longest chain: its characterisation sets the
# closed loop's length, and the closed loop cannot be split, so both run at
# normal priority (NICE_LOOP), the model bench below them (NICE_BESIDE_LOOP),
# and every other deck below that (NICE_DECK). The priority moves no result,
# only the order in which a loaded machine serves the runs.
NICE_LOOP        = 0
NICE_BESIDE_LOOP = 5
NICE_DECK        = 10


class SimulationError(RuntimeError):
    pass


def line_source(netlist):
    """'extracted line' when the netlist holds the drawn line flat, else 'schematic'.

    The extraction keeps the vcdl subcircuit but none of its children.
    """
    text = Path(netlist).read_text()
    flat = re.search(r"^\.subckt\s+vcdl_stage\b", text, re.MULTILINE | re.IGNORECASE) is None
    return "extracted line" if flat else "schematic"


class Deck:
    """Includes of one corner and a run folder; every run checked for errors."""

    def __init__(self, header, netlist, folder, vdd, corner, levels, root, nice=NICE_DECK):
        self.folder = Path(folder)
        self.vdd = vdd
        self.corner = corner
        self.root = Path(root)
        self.netlist = Path(netlist)
        paths = [header, netlist] + [self.root / level for level in levels]
        for path in paths:
            if not Path(path).is_file():
                raise SimulationError("missing include %s" % path)
        self.source = line_source(netlist)
        self.includes = "\n".join(".include %s" % path for path in paths)
        self._times_lock = threading.Lock()
        self.processor = {}
        self.nice = nice
        self._write_spiceinit()

    @classmethod
    def from_environment(cls, levels, nice=NICE_DECK):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError("not started by signoff: %s unset" % ", ".join(missing))
        env = os.environ
        return cls(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                   float(env["SIGNOFF_VDD"]), env["SIGNOFF_CORNER"], levels, Path.cwd(), nice)

    def _write_spiceinit(self):
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        for name in OSDI:
            if not (kit / name).is_file():
                raise SimulationError("missing model %s" % (kit / name))
            lines.append("osdi %s" % (kit / name))
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, text, name, accept=None, nice=None):
        """Run a deck; accept(line) may pass a known harmless line that looks like a failure.

        nice, when given, replaces the deck's priority (self.nice).
        """
        deck = self.folder / (name + ".sp")
        deck.write_text(text)
        # no time limit of its own: the bench's bound in the sign-off
        # configuration stops a run that hangs, whatever the machine's load
        started = time.time()
        level = self.nice if nice is None else nice
        command = ["ngspice", "-b", deck.name]
        if level:
            command = ["nice", "-n", str(level)] + command
        returncode, stdout, log, processor = run_timed(command, self.folder)
        (self.folder / (name + ".log")).write_text(log)
        with self._times_lock:
            self.processor[name] = processor
            with open(self.folder / "run_times.txt", "a") as times:
                times.write("%-24s %8.1f s %8.1f s cpu\n" % (name, time.time() - started, processor))
        failed = [line for line in log.splitlines()
                  if FAILURE.search(line) and not (accept and accept(line))]
        if returncode != 0 or failed:
            raise SimulationError("%s failed (exit %d): %s" % (name, returncode,
                                  "; ".join(failed[:3]) or log[-300:]))
        return spice_io.read_figures(stdout)


def run_timed(command, folder):
    """Exit code, standard output, both outputs and the child's processor time of one command.

    The processor time is read from the child's own resource use, so decks
    that run side by side in threads are each charged their own.
    """
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        child = subprocess.Popen(command, cwd=folder, stdout=out, stderr=err, text=True)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        stdout, stderr = out.read(), err.read()
    return child.returncode, stdout, stdout + stderr, usage.ru_utime + usage.ru_stime
