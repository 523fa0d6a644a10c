# ---------------------------------------------------------------------------
# datasheet.py    Datasheet tables from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

from gemlin import spice_io

LIMITS  = ("signoff/gemlin.limits.toml", "signoff/vcdl.limits.toml", "signoff/gemlin.toml")
CORNERS = ("tt_27C_1v20", "ss_125C_1v14", "ff_m40C_1v26")

# where each bench's figures come from
SOURCES = {"line":    "extracted line",
           "loop":    "extracted line",
           "bias":    "extracted line",
           "pump":    "schematic",
           "pump_cm": "schematic",
           "cm":      "extracted line",
           "near":    "extracted line",
           "model":   "model, parameters from the extracted line",
           "logic":   "RTL",
           "flow":    "routed controller"}

JITTER = (("jitter_stage_thermal_ps", "stage thermal"),
          ("jitter_stage_flicker_ps", "stage flicker"),
          ("jitter_receiver_ps",      "receiver"),
          ("jitter_tap_buffer_ps",    "tap buffer"),
          ("jitter_bias_ps",          "bias and reference"),
          ("jitter_cmfb_ps",          "common-mode loop"),
          ("jitter_pumps_ps",         "pumps"),
          ("jitter_ps",               "total, estimate"))

# loop dynamics at 400, 500 and 560 MHz, each printed by the model bench
REFERENCES = (400, 500, 560)
DYNAMICS = (("band_%d",                 "Band searched",                     "%d"),
            ("bandwidth_%d_mhz",        "-3 dB bandwidth (MHz)",             "%.2f"),
            ("peaking_%d_db",           "Peaking of the phase transfer (dB)", "%.2f"),
            ("dominant_tau_%d_cycles",  "Dominant time constant (cycles)",   "%.1f"),
            ("dominant_tau_%d_ns",      "Dominant time constant (ns)",       "%.1f"))

TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_rows(root):
    """Every [[spec]] row of the locked limits and the project rows, in file order, with its bench."""
    rows = []
    for name in LIMITS:
        data = tomllib.loads((Path(root) / name).read_text())
        for row in data.get("spec", []):
            bench = row["figure"].split(".")[0]
            if bench not in SOURCES:
                raise ValueError("row %s reads bench %s, which has no source" % (row["name"], bench))
            rows.append(dict(row, bench=bench, about=row.get("about", row["name"])))
    return rows


def cells_of(line):
    """Cells of a Markdown table line, where a cell may hold an escaped bar."""
    inner = line.strip()[1:-1] if line.strip().endswith("|") else line.strip()[1:]
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", inner)]


def read_table(path):
    """The rows of a sign-off run's spec/table.md, keyed by their first column."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise ValueError("%s holds no table" % path)
    header = tuple(cells_of(lines[0]))
    if header != TABLE_COLUMNS:
        raise ValueError("%s has columns %s" % (path, ", ".join(header)))
    table = {}
    for line in lines[2:]:
        cells = cells_of(line)
        if len(cells) != len(TABLE_COLUMNS):
            raise ValueError("%s: unreadable row %r" % (path, line))
        table[cells[0]] = dict(zip(TABLE_COLUMNS, cells))
    return table


def read_model(folder, names):
    """The named figures that the model bench printed at each corner."""
    found = {}
    for corner in CORNERS:
        printed = spice_io.read_figures((Path(folder) / corner / "command.log").read_text())
        found[corner] = spice_io.require(printed, names)
    return found


def read_jitter(folder):
    """Jitter by source at each corner, from the model bench's printed figures."""
    return read_model(folder, [name for name, _ in JITTER])


def read_dynamics(folder):
    """Band, bandwidth, peaking and dominant time constant at each reference and corner."""
    return read_model(folder, [name % mhz for name, _, _ in DYNAMICS for mhz in REFERENCES])


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: %s" % " ".join(str(w) for w in widths), ""]
    for row in [header] + body:
        row = [str(cell).replace("|", "\\|") for cell in row]
        lines.append("   * - %s" % row[0])
        lines += ["     - %s" % cell for cell in row[1:]]
    return "\n".join(lines)


def entry_of(row, tables):
    """The run's table line of a row, which must stand in exactly one table."""
    found = [table[row["about"]] for table in tables if row["about"] in table]
    if len(found) != 1:
        raise ValueError("row %s is in %d of the run's tables" % (row["name"], len(found)))
    return found[0]


def row_cells(rows, tables, title):
    """Title, limit, worst, where, source and status of every row; title is "name" or "about"."""
    body = []
    for row in rows:
        entry = entry_of(row, tables)
        worst = ("%s %s" % (entry["Worst"], entry["Unit"])).strip() if entry["Worst"] else "none"
        kind = " (stretch)" if row.get("stretch") else ""
        body.append([row[title] + kind, ("%s %s" % (entry["Limit"], entry["Unit"])).strip(), worst,
                     entry["Where"], SOURCES[row["bench"]], entry["Status"]])
    return body


def performance(rows, tables, run):
    """Every row with its limit, worst figure, where, source and status."""
    header = ["Row", "Limit", "Worst", "Where", "Source", "Status (%s)" % run]
    return list_table(header, row_cells(rows, tables, "about"), (34, 10, 10, 14, 14, 18))


def results(rows, tables):
    """The same rows as a Markdown table for the README."""
    lines = ["| Row | Limit | Worst | Where | Source | Status |", "|---|---|---|---|---|---|"]
    for cells in row_cells(rows, tables, "name"):
        lines.append("| %s |" % " | ".join(cell.replace("|", "\\|") for cell in cells))
    return "\n".join(lines)


def jitter(found, run):
    header = ["Source"] + ["%s (ps)" % corner for corner in CORNERS]
    body = [[label] + ["%.2f" % found[corner][name] for corner in CORNERS] for name, label in JITTER]
    note = "Model bench of the %s, model with parameters from the extracted line." % run
    return note + "\n\n" + list_table(header, body, (30, 16, 16, 16))


def dynamics(found, run):
    header = ["Figure at 400, 500, 560 MHz"] + list(CORNERS)
    body = [[label] + [", ".join(form % found[corner][name % mhz] for mhz in REFERENCES) for corner in CORNERS]
            for name, label, form in DYNAMICS]
    note = ("Model bench of the %s, model with parameters from the extracted line, in the band that the "
            "search picks at each reference. The bandwidth is the -3 dB point of the phase transfer with the "
            "line bias's pole and delay, the peaking is its largest magnitude above the DC value, and a small "
            "phase step decays with the dominant time constant, that of its slowest pole." % run)
    return note + "\n\n" + list_table(header, body, (34, 22, 22, 22))


def place(text, marker, after):
    """Add an empty marker pair of a generated table after the end marker of another, where it is missing."""
    if ".. %s: " % marker in text:
        return text
    end = ".. %s ends\n" % after
    if text.count(end) != 1:
        raise ValueError("the datasheet holds %d %s end markers, not one" % (text.count(end), after))
    pair = "\n.. %s: generated by python3 -m gemlin.datasheet, do not edit by hand\n\n.. %s ends\n" % (marker, marker)
    return text.replace(end, end + pair)


def fill(text, marker, table, comment=(r"\.\. ", "")):
    """Put a table between a marker comment and its end marker."""
    start, end = comment
    pattern = re.compile(r"(^%s%s: [^\n]*\n)(.*?)(^%s%s ends%s$)" % (start, marker, start, marker, end),
                         re.MULTILINE | re.DOTALL)
    filled, count = pattern.subn(lambda match: match.group(1) + "\n" + table + "\n\n" + match.group(3), text)
    if count != 1:
        raise ValueError("the datasheet holds %d %s markers, not one" % (count, marker))
    return filled


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gemlin.datasheet")
    parser.add_argument("run", help="the run that made the figures, as it is named in the datasheet")
    parser.add_argument("--signoff", default="build/signoff", help="folder holding gemlin/ and vcdl/")
    parser.add_argument("--sheet", default="doc/datasheet.rst")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)

    signoff = Path(args.signoff)
    rows = read_rows(".")
    tables = [read_table(signoff / name / "spec" / "table.md") for name in ("gemlin", "vcdl")]
    sheet = Path(args.sheet)
    text = fill(sheet.read_text(), "performance table", performance(rows, tables, args.run))
    text = fill(text, "jitter table", jitter(read_jitter(signoff / "gemlin" / "spec" / "model"), args.run))
    text = fill(place(text, "loop dynamics table", "performance table"), "loop dynamics table",
                dynamics(read_dynamics(signoff / "gemlin" / "spec" / "model"), args.run))
    sheet.write_text(text)
    readme = Path(args.readme)
    readme.write_text(fill(readme.read_text(), "results table", results(rows, tables), ("<!-- ", " -->")))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError, KeyError) as error:
        print("datasheet failed: %s" % error, file=sys.stderr)
        sys.exit(1)
