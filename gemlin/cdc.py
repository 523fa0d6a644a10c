# ---------------------------------------------------------------------------
# cdc.py    Structural clock-domain-crossing check of the controller
# ---------------------------------------------------------------------------

import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
TOP   = "gemlin_ctrl"
ASYNC = "async"

# Top inputs
CLOCKS = ("hclk", "ref_clk")
RESETS = ("hrst_n", "rst_n")
INPUTS = {
    "hrst_n": "hclk",
    "addr":   "hclk",
    "wdata":  "hclk",
    "wr":     "hclk",
    "rst_n":  ASYNC,
    "ref_ok": ASYNC,
    "s":      ASYNC,
    "win_hi": ASYNC,
    "win_lo": ASYNC,
    "near":   ASYNC,
}

# Cell types and their asynchronous pins
FLOPS = {
    "$dff":    (),
    "$dffe":   (),
    "$sdff":   (),
    "$sdffe":  (),
    "$sdffce": (),
    "$adff":   ("ARST",),
    "$adffe":  ("ARST",),
    "$aldff":  ("ALOAD",),
    "$aldffe": ("ALOAD",),
    "$dffsr":  ("SET", "CLR"),
    "$dffsre": ("SET", "CLR"),
}
BIT_PINS = ("D", "Q", "AD", "SET", "CLR")
GATES    = {"$_BUF_", "$_NOT_", "$_AND_", "$_NAND_", "$_OR_", "$_NOR_", "$_XOR_", "$_XNOR_", "$_ANDNOT_",
            "$_ORNOT_", "$_MUX_", "$_NMUX_", "$_AOI3_", "$_OAI3_", "$_AOI4_", "$_OAI4_"}

# Flip-flops stay word-level so that they keep their names, and the rest is
# mapped to single-bit gates so that every fan-in cone is exact to the bit.
SCRIPT = ("read_slang {sources} --top {top}; hierarchy -check -top {top}; proc; flatten; opt_clean; "
          "techmap t:* t:$*dff* %d; opt_clean; write_json {output}")


class CdcError(RuntimeError):
    pass


@dataclass
class Flop:
    name:   str
    clock:  object
    data:   dict
    resets: list
    q:      object
    index:  int
    domain: str = None


def base(name):
    return re.sub(r"\[\d+\]$", "", name)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def netlist(sources, top):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise CdcError("yosys is not on the path")
    if not sources:
        raise CdcError("no sources")
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "netlist.json"
        script = SCRIPT.format(sources=" ".join(str(path) for path in sources), top=top, output=output)
        done = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True)
        if done.returncode != 0:
            raise CdcError("yosys failed: %s" % (done.stderr + done.stdout).strip()[-2000:])
        return load(output)


def load(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CdcError("netlist %s cannot be read: %s" % (path, error)) from error
    if not isinstance(data, dict) or not isinstance(data.get("modules"), dict):
        raise CdcError("netlist %s holds no modules" % path)
    return data


class Design:
    def __init__(self, module):
        self.drivers = {}
        self.readers = defaultdict(list)
        self.labels  = {}
        self.gates   = {}
        self.flops   = []
        self.cones   = {}
        self.stages  = {}

        for name, port in module["ports"].items():
            bits = port["bits"]
            for index, bit in enumerate(bits):
                label = name if len(bits) == 1 else "%s[%d]" % (name, index)
                if port["direction"] != "input":
                    self.readers[bit].append(("output", label, None))
                elif name in CLOCKS or name in INPUTS:
                    self.drivers[bit] = ("input", name)
                    self.labels[bit] = label
                else:
                    raise CdcError("top input %s has no declared domain" % name)

        for name, cell in module["cells"].items():
            pins = cell["connections"]
            if cell["type"] in GATES:
                self.gates[name] = (cell["type"], [bit for pin, bits in pins.items() if pin != "Y" for bit in bits])
                self.drivers[pins["Y"][0]] = ("gate", name)
                for bit in self.gates[name][1]:
                    self.readers[bit].append(("gate", name, None))
            elif cell["type"] in FLOPS:
                self.add_flops(name, pins, FLOPS[cell["type"]])
            else:
                raise CdcError("cell %s has the unknown type %s" % (name, cell["type"]))
        if not self.flops:
            raise CdcError("netlist holds no flip-flops")

        for flop in self.flops:
            self.flop_domain(flop.index, set())

    def add_flops(self, name, pins, asynchronous):
        # read_slang names the cell of each register $driver$ and the register
        prefix = name.replace("$driver$", "", 1)
        width  = len(pins["Q"])
        if len(pins["D"]) != width:
            raise CdcError("flip-flop %s has %d data bits for %d outputs" % (name, len(pins["D"]), width))
        for index in range(width):
            pick = {pin: [bits[index]] if pin in BIT_PINS else bits for pin, bits in pins.items()}
            flop = Flop(name   = prefix if width == 1 else "%s[%d]" % (prefix, index),
                        clock  = pins["CLK"][0],
                        data   = {pin: bits for pin, bits in pick.items() if pin not in ("CLK", "Q") + asynchronous},
                        resets = [bit for pin in asynchronous for bit in pick[pin]],
                        q      = pins["Q"][index],
                        index  = len(self.flops))
            self.flops.append(flop)
            self.drivers[flop.q] = ("flop", flop.index)
            self.labels[flop.q] = flop.name
            for pin, bits in pick.items():
                for bit in bits if pin != "Q" else ():
                    self.readers[bit].append(("flop", flop.index, pin))

    # -----------------------------------------------------------------------
    # Domains and cones
    # -----------------------------------------------------------------------

    def flop_domain(self, index, seen):
        flop = self.flops[index]
        if flop.domain is None:
            if index in seen:
                raise CdcError("clock of %s loops through its own output" % flop.name)
            seen.add(index)
            flop.domain = self.clock_domain(flop.clock, seen, flop.name)
        return flop.domain

    def clock_domain(self, bit, seen, name):
        kind, ident = self.drivers.get(bit, (None, None))
        if kind == "input" and ident in CLOCKS:
            return ident
        if kind == "flop":
            return self.flop_domain(ident, seen)
        if kind == "gate" and self.gates[ident][0] in ("$_BUF_", "$_NOT_"):
            return self.clock_domain(self.gates[ident][1][0], seen, name)
        raise CdcError("clock of %s maps to no declared clock" % name)

    def cone(self, bit):
        if bit in self.cones:
            if self.cones[bit] is None:
                raise CdcError("combinational loop through %s" % self.drivers[bit][1])
            return self.cones[bit]
        kind, ident = self.drivers.get(bit, (None, None))
        if kind == "gate":
            self.cones[bit] = None
            self.cones[bit] = frozenset().union(*(self.cone(each) for each in self.gates[ident][1]))
        else:
            self.cones[bit] = frozenset([bit]) if kind else frozenset()
        return self.cones[bit]

    def sources(self, bits):
        return frozenset().union(*(self.cone(bit) for bit in bits))

    def source_domain(self, bit):
        kind, ident = self.drivers[bit]
        if kind == "flop":
            return self.flops[ident].domain
        return ident if ident in CLOCKS else INPUTS[ident]

    def flop_reader(self, bit):
        readers = self.readers[bit]
        if len(readers) == 1 and readers[0][0] == "flop" and readers[0][2] == "D":
            return self.flops[readers[0][1]]
        return None

    def describe(self, bit):
        names = sorted({"logic" if kind == "gate" else ident if kind == "output" else
                        self.flops[ident].name + ("" if pin == "D" else " pin " + pin)
                        for kind, ident, pin in self.readers[bit]})
        return ", ".join(names) or "nothing"

    # -----------------------------------------------------------------------
    # Reset synchronisers
    # -----------------------------------------------------------------------

    def reset_stage(self, index):
        """Position in a reset synchroniser chain, or -1 outside any."""
        if index in self.stages:
            return self.stages[index]
        self.stages[index] = -1
        flop = self.flops[index]
        raw  = self.sources(flop.resets)
        if not raw or any(self.drivers[bit][0] != "input" or
                          (self.drivers[bit][1] not in RESETS and INPUTS.get(self.drivers[bit][1]) != ASYNC)
                          for bit in raw):
            return -1

        data = [bit for pin, bits in flop.data.items() if pin != "D" for bit in bits]
        if any(not isinstance(bit, str) for bit in data):
            return -1
        kind, ident = self.drivers.get(flop.data["D"][0], (None, None))
        if isinstance(flop.data["D"][0], str):
            self.stages[index] = 0
        elif kind == "flop":
            before = self.flops[ident]
            if (before.domain == flop.domain and self.flop_reader(before.q) is flop
                    and self.sources(before.resets) == raw and self.reset_stage(ident) >= 0):
                self.stages[index] = self.stages[ident] + 1
        return self.stages[index]

    def in_reset_chain(self, index):
        stage = self.reset_stage(index)
        if stage != 0:
            return stage > 0
        after = self.flop_reader(self.flops[index].q)
        return after is not None and self.reset_stage(after.index) == 1

    # -----------------------------------------------------------------------
    # Synchronisers
    # -----------------------------------------------------------------------

    def first_stage_problem(self, flop, pin, source):
        if pin != "D" or flop.data["D"][0] != source:
            return "logic or an enable ahead of the first stage"
        second = self.flop_reader(flop.q)
        if second is None:
            return "first stage drives %s" % self.describe(flop.q)
        if second.domain != flop.domain:
            return "second stage in %s" % second.domain
        return None

    def is_toggle(self, second):
        """The second stage feeds a flop of its last value and an XOR of the two."""
        readers = self.readers[second.q]
        lasts   = [self.flops[ident].q for kind, ident, pin in readers if kind == "flop" and pin == "D"]
        gates   = [self.gates[ident] for kind, ident, pin in readers if kind == "gate"]
        return any(kind in ("$_XOR_", "$_XNOR_") and set(inputs) == {second.q, last}
                   for kind, inputs in gates for last in lasts)


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

class Report:
    def __init__(self, top, flops):
        self.top        = top
        self.flops      = flops
        self.resets     = []
        self.crossings  = []
        self.violations = {}

    def violation(self, key, receiver, reason):
        receivers, reasons = self.violations.setdefault(key, ([], set()))
        receivers.append(receiver)
        reasons.add(reason)

    def text(self):
        counts = ", ".join("%s %d" % item for item in sorted(self.flops.items()))
        lines  = ["cdc %s: %d flops (%s)" % (self.top, sum(self.flops.values()), counts)]
        for domain, name, raw in self.resets:
            lines.append("reset      %-24s  %s from %s" % (domain, name, ", ".join(raw)))
        for sources, domain, first, second, bits, kind in self.crossings:
            lines.append("crossing   %-24s  %s > %s  %d bit%s  %s" % (", ".join(sources) + " -> " + domain, first,
                         second, bits, "s" * (bits > 1), kind))
        for (kind, source, receiver), (receivers, reasons) in sorted(self.violations.items()):
            shown = ", ".join(sorted(receivers)[:3]) + (", ..." if len(receivers) > 3 else "")
            lines.append("violation  %-8s  %s -> %s: %d flop%s (%s): %s" % (kind, source, receiver, len(receivers),
                         "s" * (len(receivers) > 1), shown, "; ".join(sorted(reasons))))
        return "\n".join(lines)


def check(data, top=TOP):
    module = data["modules"].get(top)
    if not isinstance(module, dict):
        raise CdcError("netlist has no module %s" % top)
    try:
        design = Design(module)
    except (KeyError, IndexError, TypeError, AttributeError) as error:
        raise CdcError("netlist of %s is malformed: %r" % (top, error)) from error

    counts = defaultdict(int)
    for flop in design.flops:
        counts[flop.domain] += 1
    report = Report(top, dict(counts))

    # reset synchronisers
    for flop in design.flops:
        after = design.flop_reader(flop.q)
        if design.reset_stage(flop.index) > 0 and (after is None or design.reset_stage(after.index) < 0):
            raw = sorted({design.labels[bit] for bit in design.sources(flop.resets)})
            report.resets.append((flop.domain, flop.name, raw))

    # asynchronous resets
    for flop in design.flops:
        if not flop.resets or design.in_reset_chain(flop.index):
            continue
        for bit in design.sources(flop.resets):
            kind, ident = design.drivers[bit]
            if kind == "input":
                reason = "straight from the top input"
            elif design.reset_stage(ident) <= 0:
                reason = "from logic that is no reset synchroniser"
            elif design.source_domain(bit) != flop.domain:
                reason = "from the reset synchroniser of %s" % design.source_domain(bit)
            else:
                continue
            report.violation(("reset", base(design.labels[bit]), flop.domain), flop.name, reason)

    # data crossings
    crossings = defaultdict(list)
    for flop in design.flops:
        for pin, bits in flop.data.items():
            for bit in design.sources(bits):
                domain = design.source_domain(bit)
                if domain == flop.domain:
                    continue
                problem = design.first_stage_problem(flop, pin, bit)
                if problem:
                    report.violation(("crossing", base(design.labels[bit]), base(flop.name)), flop.name, problem)
                else:
                    crossings[base(flop.name), flop.domain].append((domain, design.flop_reader(flop.q)))

    for (first, domain), entries in sorted(crossings.items()):
        seconds = sorted({second.name for _, second in entries})
        if all(design.is_toggle(second) for _, second in entries):
            kind = "toggle"
        else:
            kind = "level" if len(seconds) == 1 else "levels, bit by bit"
        sources = tuple(sorted({source for source, _ in entries}))
        report.crossings.append((sources, domain, first, base(seconds[0]), len(seconds), kind))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="structural clock-domain-crossing check")
    parser.add_argument("sources", nargs="*", type=Path, help="SystemVerilog sources (default rtl/*.sv)")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--netlist", type=Path, help="Yosys JSON netlist to check instead of the sources")
    arguments = parser.parse_args(argv)

    try:
        if arguments.netlist:
            data = load(arguments.netlist)
        else:
            data = netlist(arguments.sources or sorted((ROOT / "rtl").glob("*.sv")), arguments.top)
        report = check(data, arguments.top)
    except CdcError as error:
        print("cdc check could not run: %s" % error, file=sys.stderr)
        return 2

    print(report.text())
    print("cdc_violations = %d" % len(report.violations))
    return 1 if report.violations else 0


if __name__ == "__main__":
    sys.exit(main())
