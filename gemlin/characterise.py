# ---------------------------------------------------------------------------
# characterise.py    Block measurements behind the loop model
# ---------------------------------------------------------------------------

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from gemlin import measure, model, spice_io
from gemlin.ngspice import SimulationError

LEVELS      = ("spice/dll_core.spice", "spice/gemlin_dll.spice")
VCM         = "xdut.xcore.vcm"
CORE        = "xdut.xcore."
BIAS        = CORE + "xline."
EDGE        = 50e-12       # reference source rise and fall
FIRST       = 1e-9         # first rising edge of the reference source
# Runs stop 0.3 periods past a cycle, because a run that ends on a source
# edge stops with the time step too small.
TAIL        = 1.3
BAND_PERIOD = 6e-9         # isolated edges for the band table
BAND_CODES  = (0, 1, 2, 4, 8, 16, 31)
LOSS_BANDS  = (6, 8, 10, 12, 14, 16, 20, 24, 28, 31)
TUNING      = (-0.45, -0.25, 0.0, 0.15, 0.30)
LEAD        = 5            # cycles for the band capacitors' floating plates to settle
PUMP_SPAN   = 0.60         # pump table reaches +-0.60 V, where a control node nears its rail
SEGMENT     = 2            # band table cycles a code is held; the first follows the switch
BAND_LEAD   = 3            # more cycles for the first code, whose plates start at the operating point


# ---------------------------------------------------------------------------
# Analog top with its loads
# ---------------------------------------------------------------------------

TOP_NETS = {"vdd": "vdd", "vss": "0", "ref": "ref", "preset": "preset", "start": "start", "en": "en",
            "win_hi": "win_hi", "win_lo": "win_lo", "ref_ok": "ref_ok", "near": "near"}
TOP_NETS.update({"tap%d" % k: "tap%d" % k for k in range(1, 5)})
TOP_NETS.update({"s%d" % k: "s%d" % k for k in range(1, 5)})
TOP_NETS.update({"band[%d]" % k: "b%d" % k for k in range(5)})

TOP_DECK = """\
* gemlin model: {title}
{includes}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vpre preset 0 {preset}
vstart start 0 {start}
{bands}
vclk src 0 {clock}
rs src ref 50
{instance}
xs1 vdd 0 tap1 vin hold_1 sample_load
xs2 vdd 0 tap2 vin hold_2 sample_load
xs3 vdd 0 tap3 vin hold_3 sample_load
xs4 vdd 0 tap4 vin hold_4 sample_load
vvin vin 0 0.6
{extra}
.control
{control}
.endc
.end
"""

# Control nodes forced to vcm +- vd/2; vd is a source of its own so that a
# staircase or a sweep sets Vdiff directly. The AC drive is a Vdiff of 1 V
# (the sources' minus ends are the control nodes). vcm is a fixed level from
# the quiescent run: a source that followed the vcm node would close a loop
# through the preset network's resistors and stall the time step.
FORCED = """\
vcmf cmf 0 {vcm:.6g}
ebp mp cmf vd 0 0.5
ebn mn cmf vd 0 -0.5
vmp mp xdut.vctrl_p dc 0 ac -0.5
vmn mn xdut.vctrl_n dc 0 ac 0.5
vvd vd 0 {vd}"""


def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = []
            for field in fields[2:]:
                if "=" in field or field.lower() == "params:":
                    break
                ports.append(field)
            return ports
    raise SimulationError("%s holds no subcircuit %s" % (path, name))


def top_instance(root):
    """Instance line of gemlin_dll by its port names, and whether it has a start pin."""
    ports = subckt_ports(Path(root) / "spice/gemlin_dll.spice", "gemlin_dll")
    unknown = [port for port in ports if port not in TOP_NETS]
    if unknown:
        raise SimulationError("gemlin_dll has ports no bench drives: %s" % ", ".join(unknown))
    return "xdut %s gemlin_dll" % " ".join(TOP_NETS[port] for port in ports), "start" in ports


def quiescent(deck):
    """vcm and the control nodes with preset high, start low and no reference."""
    control = "op\n" + "\n".join('let q_%s = v(%s)\necho "%s = $&q_%s"' % (name, node, name, name)
                                   for name, node in (("vcm", VCM), ("vctrl_p", "xdut.vctrl_p"),
                                                      ("vctrl_n", "xdut.vctrl_n")))
    figures = deck.run(top_deck(deck, "quiescent point", control), "quiescent")
    return spice_io.require(figures, ["vcm", "vctrl_p", "vctrl_n"])


def clock(period, high=None):
    high = period / 2 - EDGE if high is None else high
    return "pulse(0 {vdd} %.6g %.6g %.6g %.6g %.6g)" % (FIRST, EDGE, EDGE, high, period)


def source_edges(period, count):
    """Mid-swing times of the reference source's rising edges."""
    return FIRST + EDGE / 2 + period * np.arange(count)


def pwl(times, values, ramp=100e-12):
    """Staircase: each value from its time on, reached over one ramp."""
    points = ["0 %.6g" % values[0]]
    for time, before, after in zip(times[1:], values, values[1:]):
        points.append("%.6g %.6g %.6g %.6g" % (time, before, time + ramp, after))
    return "pwl(%s)" % " ".join(points)


def band_staircase(times, codes):
    lines = []
    for bit in range(4, -1, -1):
        levels = ["{vdd}" if (code >> bit) & 1 else "0" for code in codes]
        points = ["0 %s" % levels[0]]
        for time, before, after in zip(times[1:], levels, levels[1:]):
            points.append("%.6g %s %.6g %s" % (time, before, time + 50e-12, after))
        lines.append("vb%d b%d 0 pwl(%s)" % (bit, bit, " ".join(points)))
    return "\n".join(lines)


def band_levels(code):
    return "\n".join("vb%d b%d 0 %s" % (bit, bit, "{vdd}" if (code >> bit) & 1 else "0")
                     for bit in range(4, -1, -1))


def top_deck(deck, title, control, period=None, bands="", preset="{vdd}", start="0", extra=""):
    instance, _ = top_instance(deck.root)
    return TOP_DECK.format(title=title, includes=deck.includes, instance=instance, bands=bands,
                           clock=clock(period) if period else "0", preset=preset, start=start,
                           extra=extra, control=control)


def transient(deck, name, text, nodes):
    """Run a transient deck that writes its nodes with wrdata, and read them back."""
    deck.run(text, name)
    return spice_io.read_wrdata(deck.folder / (name + ".txt"), nodes)


def wrdata(name, nodes, currents=()):
    vectors = ["v(%s)" % node for node in nodes] + ["i(%s)" % source for source in currents]
    return "set wr_singlescale\nset wr_vecnames\nwrdata %s.txt %s" % (name, " ".join(vectors))


# ---------------------------------------------------------------------------
# Edge timing
# ---------------------------------------------------------------------------

LINE_CHAIN = [CORE + "n0", CORE + "n1", CORE + "n2", CORE + "n3", CORE + "n4", "tap4"]
LINE_EDGES = ["rise", "rise", "rise", "rise", "rise", "fall"]
LINE_NODES = LINE_CHAIN + ["xdut.rref", "s1", "s2", "s3", "s4"]


def chain(starts, edges, limit):
    """Follow each start time through lists of edge times.

    Each step takes the first edge of the next list at or after the time
    reached, and gives NaN when none comes within limit of it.
    """
    reached = np.asarray(starts, dtype=float).copy()
    steps = []
    for times in edges:
        times = np.asarray(times, dtype=float)
        index = np.searchsorted(times, reached)
        found = np.full(reached.shape, np.nan)
        inside = index < times.size
        found[inside] = times[index[inside]]
        found[~(found - reached <= limit)] = np.nan
        steps.append(found)
        reached = found
    return steps


def line_cycles(waves, vdd, period, count):
    """Line delay (tap4 falling edge less the replica's) for each source edge.

    The delay follows the reference edge stage by stage, so it holds for a
    line of any length while every stage passes the edge within a period.
    """
    t = waves["time"]
    level = vdd / 2
    starts = source_edges(period, count)
    lists = [measure.crossings(t, waves[node], level, edge) for node, edge in zip(LINE_CHAIN, LINE_EDGES)]
    steps = chain(starts, lists, period)
    replica = chain(steps[0], [measure.crossings(t, waves["xdut.rref"], level, "fall")], period)[0]
    return dict(starts=starts, delay=steps[-1] - replica, replica=replica, tap4=steps[-1], steps=steps)


def toggles(waves, node, vdd, start, stop):
    t = waves["time"]
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("no samples of %s between %.4g and %.4g s" % (node, start, stop))
    return measure.crossings(t[inside], waves[node][inside], vdd / 2, "rise").size


def level_at(waves, node, time, vdd):
    return int(np.interp(time, waves["time"], waves[node]) > vdd / 2)


# ---------------------------------------------------------------------------
# Band table
# ---------------------------------------------------------------------------

def band_table(deck, vcm):
    """Delay of all 32 bands at Vdiff = 0 from seven codes.

    Each bit adds its own capacitance to every starved node, so the delay is
    fitted as a constant plus one weight a bit, and code 31 checks it. Each
    code is switched in 0.3 ns ahead of a reference edge and its second
    cycle is timed, which must end before the next switch (D < T - 0.3 ns,
    except for code 31, which comes last).
    """
    segment = SEGMENT * BAND_PERIOD
    times = [0.0] + [FIRST + BAND_LEAD * BAND_PERIOD + segment * index - 0.3e-9
                     for index in range(1, len(BAND_CODES))]
    cycles = BAND_LEAD + SEGMENT * len(BAND_CODES)
    control = "tran 20p %.6g\n%s" % (FIRST + (cycles + TAIL) * BAND_PERIOD, wrdata("bands", LINE_NODES))
    text = top_deck(deck, "band table", control, period=BAND_PERIOD,
                    bands=band_staircase(times, BAND_CODES), extra=FORCED.format(vcm=vcm, vd="0"))
    waves = transient(deck, "bands", text, LINE_NODES)
    delays = line_cycles(waves, deck.vdd, BAND_PERIOD, cycles)["delay"]

    measured = delays[BAND_LEAD + SEGMENT * np.arange(len(BAND_CODES)) + 1]
    if not np.all(np.isfinite(measured)):
        raise SimulationError("the band table run lost edges at codes %s"
                              % [c for c, d in zip(BAND_CODES, measured) if not np.isfinite(d)])
    return fit_bands(BAND_CODES, measured)


def fit_bands(codes, delays):
    """Least-squares constant and bit weights; returns all 32 delays and the worst residual."""
    codes = list(codes)
    matrix = np.array([[1.0] + [(code >> bit) & 1 for bit in range(5)] for code in codes])
    if np.linalg.matrix_rank(matrix) < 6:
        raise ValueError("codes %s do not set every band bit apart" % codes)
    weights, *_ = np.linalg.lstsq(matrix, np.asarray(delays, dtype=float), rcond=None)
    every = np.array([[1.0] + [(code >> bit) & 1 for bit in range(5)] for code in range(model.BANDS)])
    table = every @ weights
    if np.any(np.diff(table) <= 0):
        raise ValueError("fitted band delays do not rise with the code")
    residual = float(np.max(np.abs(matrix @ weights - delays)))
    return table, residual


# ---------------------------------------------------------------------------
# Edge loss
# ---------------------------------------------------------------------------

def edge_loss(deck, band_delay, vcm, frequency=560e6):
    """Nodes that stop toggling as the line grows against the period.

    The bands step up at the highest reference, preset high and Vdiff = 0 as
    in the search. A static node's level is what the sampler reads there.
    """
    period = 1.0 / frequency
    segment = 3 * period
    times = [0.0] + [FIRST + segment * index - period / 2 for index in range(1, len(LOSS_BANDS))]
    cycles = 3 * len(LOSS_BANDS)
    nodes = [CORE + "n%d" % k for k in range(1, 5)] + ["s1", "s2", "s3", "s4"]
    control = "tran 20p %.6g\n%s" % (FIRST + (cycles + TAIL - 1) * period, wrdata("loss", nodes))
    text = top_deck(deck, "edge loss", control, period=period,
                    bands=band_staircase(times, LOSS_BANDS), extra=FORCED.format(vcm=vcm, vd="0"))
    waves = transient(deck, "loss", text, nodes)

    rows = []
    for index, band in enumerate(LOSS_BANDS):
        stop = FIRST + segment * (index + 1) - period / 2
        start = stop - 2 * period
        levels = []
        for k in range(1, 5):
            if toggles(waves, CORE + "n%d" % k, deck.vdd, start, stop) >= 2:
                levels.append(None)
            else:
                levels.append(level_at(waves, "s%d" % k, stop, deck.vdd))
        rows.append((band_delay[band] / period, levels))
    return loss_rows(rows)


def loss_rows(rows):
    """Loss rows for the model from (ratio, levels) in rising ratio.

    A row starts halfway (geometrically) from the last ratio with other
    levels, and rows that change nothing are dropped.
    """
    result = []
    previous_ratio, previous_levels = None, [None] * model.TAPS
    for ratio, levels in rows:
        if levels != previous_levels:
            start = ratio if previous_ratio is None else math.sqrt(ratio * previous_ratio)
            result.append({"ratio": start, "levels": list(levels)})
        previous_ratio, previous_levels = ratio, levels
    return result


# ---------------------------------------------------------------------------
# Line tuning
# ---------------------------------------------------------------------------

BIAS_STEP = 5e-3


def tuning_curve(deck, band, frequency, bias, points=TUNING, bias_steps=False):
    """Line delay against Vdiff in one band at one reference, detector and pumps running.

    vbp and vbn are forced to the bias stage's DC levels at each Vdiff
    (bias holds vdiff, vbp and vbn from loop_nodes), because the bias settles
    over several cycles. The first cycle after each step is timed: the
    second is still in flight at the next step. The run starts with LEAD
    cycles at the first point, while the floating plates of the band
    capacitors settle. With bias_steps, two more steps at Vdiff = 0 raise
    vbn, then vbp, by BIAS_STEP and give the line's delay gain from each.
    """
    period = 1.0 / frequency
    zero = int(np.argmin(np.abs(points)))
    vbp = list(np.interp(points, bias["bias_vdiff"], bias["bias_vbp"]))
    vbn = list(np.interp(points, bias["bias_vdiff"], bias["bias_vbn"]))
    steps = list(points)
    if bias_steps:
        steps += [points[zero]] * 2
        vbn += [vbn[zero] + BIAS_STEP, vbn[zero]]
        vbp += [vbp[zero], vbp[zero] + BIAS_STEP]
    begin = [FIRST + (LEAD + 2 * index) * period - period / 2 for index in range(len(steps))]
    times = [0.0] + begin[1:]
    cycles = LEAD + 2 * len(steps)
    forced = "\n".join([FORCED.format(vcm=bias["vcm"], vd=pwl(times, steps)),
                        "vfbp %svbp 0 %s" % (BIAS, pwl(times, vbp)),
                        "vfbn %svbn 0 %s" % (BIAS, pwl(times, vbn))])
    name = "tuning_%d_%d" % (band, round(frequency / 1e6))
    control = "tran 10p %.6g\n%s" % (FIRST + (cycles + TAIL) * period, wrdata(name, LINE_NODES))
    text = top_deck(deck, "tuning of band %d" % band, control, period=period, bands=band_levels(band),
                    preset="0", extra=forced)
    waves = transient(deck, name, text, LINE_NODES)
    timed_cycles = line_cycles(waves, deck.vdd, period, cycles)
    starts, delays = timed_cycles["starts"], timed_cycles["delay"]

    delay = []
    mismatches = 0
    for index, vdiff in enumerate(points):
        timed = delays[LEAD + 2 * index]
        if not np.isfinite(timed):
            raise SimulationError("band %d at %.0f MHz lost edges at Vdiff = %g V" % (band, frequency / 1e6, vdiff))
        delay.append(float(timed))

        # the sampler's reading against the model's pattern, away from the pattern edges
        sampled = tuple(level_at(waves, "s%d" % k, starts[LEAD + 2 * index + 1] + period / 4, deck.vdd)
                        for k in range(1, 5))
        if clear_of_boundaries(delay[-1], period) and sampled != model.pattern(delay[-1], period):
            mismatches += 1

    if np.any(np.diff(delay) <= 0):
        raise SimulationError("band %d at %.0f MHz: delay does not rise with Vdiff: %s"
                              % (band, frequency / 1e6, np.round(np.array(delay) * 1e12, 1)))
    curve = {"band": int(band), "frequency": float(frequency), "vdiff": [float(v) for v in points], "delay": delay}
    replica = timed_cycles["replica"] - starts
    run = dict(mismatches=mismatches, replica=float(np.nanmedian(replica[LEAD:])))
    if bias_steps:
        raised = delays[LEAD + 2 * len(points) + np.array([0, 2])]
        if not np.all(np.isfinite(raised)):
            raise SimulationError("band %d at %.0f MHz lost edges with vbn or vbp raised" % (band, frequency / 1e6))
        run.update(vbn_gain=float((raised[0] - delay[zero]) / BIAS_STEP),
                   vbp_gain=float((raised[1] - delay[zero]) / BIAS_STEP))
    return curve, run


def clear_of_boundaries(delay, period, margin=0.03):
    """True when no node edge falls within margin (of a period) of the sampling instant."""
    for k in range(1, model.TAPS + 1):
        phase = (-k * delay / (model.TAPS * period)) % 0.5
        if min(phase, 0.5 - phase) < margin:
            return False
    return True


# ---------------------------------------------------------------------------
# Line bias in the running line
# ---------------------------------------------------------------------------

# Vdiff steps by BIAS_SWING across the lock point after BIAS_LEAD cycles, at
# a pump's time, and holds for BIAS_HOLD cycles. The loop's recovery from
# its 20 ps step moves Vdiff by about 15 mV the same way.
BIAS_SWING = 20e-3
BIAS_LEAD  = LEAD + 2
BIAS_HOLD  = 18


def bias_step(deck, curve, nodes, replica):
    """Line delay of each cycle while Vdiff, forced, steps up across the band's lock point.

    The bias runs free. Vdiff changes where the pumps move it in the loop,
    at the replica's edge (replica after the source edge), so cycle c's
    delay sees the Vdiff left at the end of cycles before c, as in the
    model. Returns the delays, the Vdiff at the end of each cycle and the
    level before the first.
    """
    period = 1.0 / curve["frequency"]
    vdiff, error = error_map(curve)
    lock = float(np.interp(0.0, error, vdiff))
    low, high = lock - BIAS_SWING / 2, lock + BIAS_SWING / 2
    ends = np.array([low] * BIAS_LEAD + [high] * BIAS_HOLD)
    starts = source_edges(period, ends.size + 1)
    times = [0.0] + [float(starts[cycle + 1] + replica) for cycle in range(1, ends.size)]

    name = "bias_step_%d_%d" % (curve["band"], round(curve["frequency"] / 1e6))
    cycles = ends.size + 1
    control = "tran 10p %.6g\n%s" % (FIRST + (cycles + TAIL) * period, wrdata(name, LINE_NODES))
    text = top_deck(deck, "line bias step in band %d" % curve["band"], control, period=period,
                    bands=band_levels(curve["band"]), preset="0",
                    extra=FORCED.format(vcm=nodes["vcm"], vd=pwl(times, ends)))
    waves = transient(deck, name, text, LINE_NODES)
    delays = line_cycles(waves, deck.vdd, period, cycles)["delay"]
    if not np.all(np.isfinite(delays[LEAD:])):
        raise SimulationError("the bias step run in band %d lost edges" % curve["band"])
    return dict(delays=delays, ends=ends, start=low, period=period)


def fit_bias(delays, ends, start, period, first=LEAD):
    """bias_tau, bias_delay and the delay gain that make the model's bias path fit a step run.

    Cycle c's delay is taken as a constant plus the gain times the bias
    that model.bias_path gives for cycle c, from cycle first on. The pole
    and delay are searched on a grid and refined; the constant and gain are
    least squares at each point.
    """
    from scipy.optimize import minimize

    delays = np.asarray(delays, dtype=float)[first:]
    if delays.size < 8 or not np.all(np.isfinite(delays)):
        raise ValueError("a bias step needs eight finite delays from cycle %d" % first)

    def residual(tau, lag):
        bias = model.bias_path(start, ends, tau * period, lag * period, period)[first:first + delays.size]
        matrix = np.column_stack([np.ones(delays.size), bias - start])
        weights, *_ = np.linalg.lstsq(matrix, delays, rcond=None)
        return float(np.sum((matrix @ weights - delays) ** 2)), weights

    taus = np.geomspace(0.05, 20, 60)
    lags = np.arange(0.0, 8.0, 0.1)
    costs = np.array([[residual(tau, lag)[0] for lag in lags] for tau in taus])
    k, j = np.unravel_index(np.argmin(costs), costs.shape)
    found = minimize(lambda x: residual(math.exp(x[0]), max(x[1], 0.0))[0], [math.log(taus[k]), lags[j]],
                     method="Nelder-Mead", options=dict(xatol=1e-4, fatol=1e-30, maxiter=400))
    tau, lag = math.exp(found.x[0]), max(found.x[1], 0.0)
    cost, (_, gain) = residual(tau, lag)
    if not gain > 0:
        raise ValueError("the line's delay does not rise with Vdiff in the bias step (%.3g s/V)" % gain)
    return dict(bias_tau=float(tau * period), bias_delay=float(lag * period), bias_gain=float(gain),
                bias_residual=math.sqrt(cost / delays.size))


# ---------------------------------------------------------------------------
# Pumps, loop capacitance and window flags
# ---------------------------------------------------------------------------

# Detector outputs forced over its own drivers, so the crossed pumps run with
# their common-mode loop and every load on the control nodes.
PUMP_DRIVE = """\
vup {core}up 0 {{up}}
vupb {core}up_b 0 {{up_b}}
vdn {core}dn 0 {{dn}}
vdnb {core}dn_b 0 {{dn_b}}"""

PUMP_CONTROL = """\
op
let vcm_node = v({vcm})
echo "vcm_node = $&vcm_node"
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 10g
wrdata control_ac.txt i(vmp) i(vmn) v({bias}vbp) v({bias}vbn)
dc vvd {low} {high} {step}
wrdata pump_idle.txt i(vmp) i(vmn) v({bias}vbp) v({bias}vbn)
dc vvd 0.2 0.3401 2.5m
wrdata flag_high.txt v(win_hi) v(win_lo)
dc vvd -0.34 -0.1999 2.5m
wrdata flag_low.txt v(win_hi) v(win_lo)
alter vup dc = {vdd}
alter vupb dc = 0
dc vvd {low} {high} {step}
wrdata pump_up.txt i(vmp) i(vmn)
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
dc vvd {low} {high} {step}
wrdata pump_down.txt i(vmp) i(vmn)
echo "pump_done = 1"
"""

def loop_nodes(deck, vcm, span=PUMP_SPAN, step=0.05):
    """Pump current each way, loop capacitance, window trip points and bias transfer.

    Currents into the forced control nodes, less those with the pumps idle,
    give each direction's current on each node. An AC drive of Vdiff gives the
    capacitance on each node and the pole of the line's bias. Two fine
    sweeps near the window's edges find where the flags trip.
    """
    drive = PUMP_DRIVE.format(core=CORE).format(up=0, up_b=deck.vdd, dn=0, dn_b=deck.vdd)
    control = PUMP_CONTROL.format(vcm=VCM, bias=BIAS, low=-span, high=span + step / 2, step=step, vdd=deck.vdd)
    text = top_deck(deck, "pumps and control nodes", control, preset="0",
                    extra=FORCED.format(vcm=vcm, vd="0") + "\n" + drive)
    figures = spice_io.require(deck.run(text, "pumps"), ["vcm_node", "pump_done"])

    ac = read_complex(deck.folder / "control_ac.txt", ["i_p", "i_n", "vbp", "vbn"])
    idle = spice_io.read_wrdata(deck.folder / "pump_idle.txt", ["i_p", "i_n", "vbp", "vbn"])
    high = spice_io.read_wrdata(deck.folder / "flag_high.txt", ["win_hi", "win_lo"])
    low = spice_io.read_wrdata(deck.folder / "flag_low.txt", ["win_hi", "win_lo"])
    up = spice_io.read_wrdata(deck.folder / "pump_up.txt", ["i_p", "i_n"])
    down = spice_io.read_wrdata(deck.folder / "pump_down.txt", ["i_p", "i_n"])
    vdiff = idle["time"]

    capacitance = control_capacitance(ac)
    flags = (trip_point(high["time"], high["win_hi"], deck.vdd, "rise"),
             trip_point(low["time"], low["win_lo"], deck.vdd, "fall"))
    return dict(pump_vdiff=[float(v) for v in vdiff],
                pump_up=pump_direction(up, idle, shortening=True),
                pump_down=pump_direction(down, idle, shortening=False),
                capacitance=capacitance, vcm=vcm, vcm_node=figures["vcm_node"], flag_high=flags[0], flag_low=flags[1],
                bias_tau=bias_time_constant(ac), bias_delay=bias_delay(ac), bias_vdiff=vdiff,
                bias_vbp=idle["vbp"], bias_vbn=idle["vbn"])


def read_complex(path, names):
    """AC vectors from wrdata, which writes a real and an imaginary column for each."""
    columns = []
    for name in names:
        columns += [name + "_re", name + "_im"]
    data = spice_io.read_wrdata(path, columns)
    result = {"frequency": data["time"]}
    for name in names:
        result[name] = data[name + "_re"] + 1j * data[name + "_im"]
    return result


def control_capacitance(ac, frequency=10e6):
    """Capacitance on each control node, from the current that a Vdiff of 1 V AC drives."""
    omega = 2 * math.pi * ac["frequency"]
    each = (np.imag(ac["i_p"]) - np.imag(ac["i_n"])) / 2 / (omega * 0.5)
    capacitance = float(np.interp(frequency, ac["frequency"], each))
    if not capacitance > 0.1e-12:
        raise SimulationError("loop capacitance reads %.3g F: the control nodes are not driven" % capacitance)
    return capacitance


def bias_time_constant(ac):
    """Time constant of the line bias, from the -3 dB point of vbn against Vdiff."""
    gain = np.abs(ac["vbn"])
    low = gain[0]
    if not low > 0:
        raise SimulationError("vbn does not follow Vdiff")
    below = np.flatnonzero(gain < low / math.sqrt(2))
    if below.size == 0:
        raise SimulationError("vbn has no -3 dB point below %.3g Hz" % ac["frequency"][-1])
    k = below[0]
    corner = np.exp(np.interp(-0.5 * math.log(2), np.log(gain[k - 1:k + 1][::-1] / low),
                              np.log(ac["frequency"][k - 1:k + 1][::-1])))
    return float(1 / (2 * math.pi * corner))


def bias_delay(ac):
    """Delay of the line bias beyond its pole, from the phase of vbn and vbp at the -3 dB point.

    vbp follows vbn through a further mirror, so both lag more than one
    pole would. The delay takes up the phase of their mean beyond the 45
    degrees of the pole at the -3 dB point of vbn.
    """
    tau = bias_time_constant(ac)
    corner = 1 / (2 * math.pi * tau)
    mean = (ac["vbn"] / ac["vbn"][0] + ac["vbp"] / ac["vbp"][0]) / 2
    phase = np.unwrap(np.angle(mean))
    lag = -float(np.interp(corner, ac["frequency"], phase))
    return max(0.0, (lag - math.pi / 4) / (2 * math.pi * corner))


def pump_direction(on, idle, shortening):
    """Current on each node in one direction: the pumps move Vdiff at 2 I / C.

    The forcing sources take what the pumps deliver, so a pump that charges
    vctrl_n and discharges vctrl_p (shortening) shows as more current out of
    vmn and into vmp.
    """
    into_p = -(on["i_p"] - idle["i_p"])
    into_n = -(on["i_n"] - idle["i_n"])
    current = (into_n - into_p) / 2 if shortening else (into_p - into_n) / 2
    middle = np.argmin(np.abs(on["time"]))
    if not current[middle] > 1e-6:
        raise SimulationError("pump current %s reads %.3g A at Vdiff = 0: the pumps are not driven"
                              % ("up" if shortening else "down", current[middle]))
    return [float(max(value, 0.0)) for value in current]


def trip_point(vdiff, flag, vdd, edge):
    """Vdiff at which a window flag trips as Vdiff rises (win_hi rises, win_lo falls)."""
    found = measure.crossings(vdiff, flag, vdd / 2, edge)
    if found.size != 1:
        raise SimulationError("a window flag crosses %d times over its sweep" % found.size)
    return float(found[0])


# ---------------------------------------------------------------------------
# Supply sensitivity
# ---------------------------------------------------------------------------

SUPPLY_DECK = "benches/line_supply.sp"
SUPPLY_VCM  = re.compile(r"^(\.param vd=0 code=0 dvdd=0 period=2n vcm=)\S+$", re.MULTILINE)


def supply_sensitivity(deck, band, vdiff, vcm):
    """The whole line's delay change per volt of vdd (s/V, signed) at fixed Vdiff.

    The line bench's supply deck, given the band and the Vdiff as the line
    bench gives them and Vctrl+- centred on vcm. It times the line at
    vdd - 20 mV and vdd + 20 mV with its own 500 MHz reference.
    """
    from gemlin import line_bench

    template, count = SUPPLY_VCM.subn(r"\g<1>%.6g" % vcm, (Path(deck.root) / SUPPLY_DECK).read_text())
    if count != 1:
        raise SimulationError("the supply deck holds %d parameter lines with a 500 MHz reference, not one" % count)
    text = line_bench.searched_text(template, {"lock_band": band}, ["code"])
    figures = deck.run(line_bench.offset_text(text, deck.includes, vdiff * 1e3, "supply"), "supply")
    return spice_io.require(figures, ["supply_slope_ps_mv"])["supply_slope_ps_mv"] * 1e-9


# ---------------------------------------------------------------------------
# Preset network
# ---------------------------------------------------------------------------

PRESET_HOLD = 80e-9
PRESET_START = 0.20


def preset_network(deck):
    """Level and time constant that preset holds with start low, then high.

    Vdiff starts at +0.2 V. With start low it decays towards zero; then start
    rises and Vdiff moves to the start level. No reference runs.
    """
    _, has_start = top_instance(deck.root)
    nodes = ["xdut.vctrl_p", "xdut.vctrl_n", VCM]
    ic = ".ic v(xdut.vctrl_p)=%.4f v(xdut.vctrl_n)=%.4f" % (0.35 + PRESET_START / 2, 0.35 - PRESET_START / 2)
    start = "pwl(0 0 %.6g 0 %.6g {vdd})" % (PRESET_HOLD, PRESET_HOLD + 100e-12)
    control = "tran 100p %.6g\n%s" % (2 * PRESET_HOLD, wrdata("preset", nodes))
    text = top_deck(deck, "preset network", control, start=start, extra=ic)
    waves = transient(deck, "preset", text, nodes)
    t = waves["time"]
    vdiff = waves["xdut.vctrl_p"] - waves["xdut.vctrl_n"]

    low = t < PRESET_HOLD
    tau_low = decay_constant(t[low], vdiff[low], 0.0)
    high = t > PRESET_HOLD + 1e-9
    level = float(np.mean(vdiff[t > 2 * PRESET_HOLD - 5e-9]))
    tau_high = decay_constant(t[high], vdiff[high], level) if abs(level) > 0.05 else tau_low
    mean = (waves["xdut.vctrl_p"] + waves["xdut.vctrl_n"]) / 2 - waves[VCM]
    return dict(start_vdiff=level, preset_tau=tau_high, preset_tau_low=tau_low, has_start=has_start,
                held_mean=float(np.max(np.abs(mean[t > PRESET_HOLD - 5e-9]))))


def decay_constant(t, v, final):
    """Time constant of an exponential approach to final, from its 80 % to 20 % points."""
    excess = np.abs(v - final)
    first = excess[0]
    if not first > 0.02:
        raise SimulationError("preset decay starts only %.3g V from its level" % first)
    at = [t[np.argmax(excess <= share * first)] if np.any(excess <= share * first) else np.nan for share in (0.8, 0.2)]
    if not np.all(np.isfinite(at)) or at[1] <= at[0]:
        raise SimulationError("preset never decays to a fifth of its start")
    return float((at[1] - at[0]) / math.log(4.0))


# ---------------------------------------------------------------------------
# Phase detector in the loop
# ---------------------------------------------------------------------------

# tap4 error of each cycle: a descent from a quarter period short at about
# the pace at which the loop settles, then a rise through small late errors
# to large ones
def descent(start=-450e-12, stop=-1.5e-12):
    errors = [start]
    while errors[-1] < stop:
        size = abs(errors[-1])
        errors.append(errors[-1] * (0.92 if size > 200e-12 else 0.8 if size > 30e-12 else 0.65))
    return errors


DETECTOR_RISE    = [e * 1e-12 for e in (1, 3, 8, 20, 60, 150, 400)]
DETECTOR_LEAD    = 3
DETECTOR_REACH   = 60e-12   # least error the band must reach either way

# Small-signal trajectories: after SMALL_LEAD cycles at lock the error
# steps to SMALL_SIDES late or early and shrinks by SMALL_PACE a cycle, the
# plan's beta, down to SMALL_STOP. The slope is fitted to the errors of both
# within SMALL_SPAN. Both sides at each corner's own pace moved the slope
# little (20.75 uA at 0.07 a cycle against 20.33 uA at ss_125C_1v14, 22.61 uA
# at 0.14 against 22.41 uA at ff_m40C_1v26), so the plan's pace serves.
SMALL_SIDES      = (20e-12, -20e-12)
SMALL_LEAD       = 5
SMALL_STOP       = 1e-12
SMALL_PACE       = 0.1
SMALL_SPAN       = 10e-12


def paced(start, stop=SMALL_STOP, pace=SMALL_PACE):
    """Tap4 errors that shrink by pace each cycle from start down to stop."""
    errors = [start]
    while abs(errors[-1]) * (1 - pace) >= stop:
        errors.append(errors[-1] * (1 - pace))
    return errors


def error_map(curve):
    """Vdiff on a fine grid over a tuning curve, and the line's error from one period there."""
    shape = PchipInterpolator(curve["vdiff"], curve["delay"])
    vdiff = np.linspace(curve["vdiff"][0], curve["vdiff"][-1], 4001)
    return vdiff, shape(vdiff) - 1.0 / curve["frequency"]


# Vdiff held until release by a differential conductance, which leaves the
# mean of Vctrl+- to the common-mode loop
HOLD = """\
vhold hold 0 pwl(0 1 {release:.6g} 1 {off:.6g} 0)
bholdp xdut.vctrl_p 0 i = {conductance} * v(hold) * (v(xdut.vctrl_p) - v(xdut.vctrl_n) - {vdiff:.6g}) / 2
bholdn xdut.vctrl_n 0 i = -{conductance} * v(hold) * (v(xdut.vctrl_p) - v(xdut.vctrl_n) - {vdiff:.6g}) / 2"""
HOLD_CONDUCTANCE = 0.1


def stepped_line(deck, curve, nodes, points, held, start, name, title, saved, preset_cycles=1, hold=False):
    """Top with free control nodes while forced vbp and vbn step the line to a new Vdiff each cycle.

    The control nodes start at held, preset falls after preset_cycles
    cycles, so the detector wakes on its own release edge, and start stays
    at the level given. With hold, Vdiff is held at held against the preset
    network until the release. Each point takes effect halfway before its
    cycle's reference edge. Returns the waves, the line's cycles and the
    forced levels.
    """
    period = 1.0 / curve["frequency"]
    times = [0.0] + [FIRST + index * period - period / 2 for index in range(1, len(points))]
    cycles = len(points)
    vbp = np.interp(points, nodes["bias_vdiff"], nodes["bias_vbp"])
    vbn = np.interp(points, nodes["bias_vdiff"], nodes["bias_vbn"])
    release = FIRST + (preset_cycles + 0.2) * period
    extra = [".ic v(xdut.vctrl_p)=%.5f v(xdut.vctrl_n)=%.5f" % (nodes["vcm"] + held / 2, nodes["vcm"] - held / 2),
             "vfbp %svbp 0 %s" % (BIAS, pwl(times, vbp)),
             "vfbn %svbn 0 %s" % (BIAS, pwl(times, vbn))]
    if hold:
        extra.append(HOLD.format(release=release, off=release + 50e-12, conductance=HOLD_CONDUCTANCE, vdiff=held))
    extra = "\n".join(extra)
    preset = "pwl(0 {vdd} %.6g {vdd} %.6g 0)" % (release, release + 50e-12)
    control = "tran 10p %.6g\n%s" % (FIRST + (cycles + TAIL) * period, wrdata(name, saved))
    text = top_deck(deck, title, control, period=period, bands=band_levels(curve["band"]),
                    preset=preset, start=start, extra=extra)
    waves = transient(deck, name, text, saved)
    return waves, line_cycles(waves, deck.vdd, period, cycles), (vbp, vbn)


def cycle_charges(waves, timed, vdd, period, capacitance, cycles):
    """Error, up and dn widths, charge on each node and the Vdiff held, for each of cycles.

    Each cycle's tap4 edge meets the next replica edge, and the charge is
    the change of Vdiff from a quarter period before that edge to three
    quarters after it.
    """
    t = waves["time"]
    control_vdiff = waves["xdut.vctrl_p"] - waves["xdut.vctrl_n"]
    errors, up, down, charge, held = [], [], [], [], []
    for cycle in cycles:
        edge = timed["replica"][cycle + 1]
        window = (t >= edge - period / 4) & (t < edge + 3 * period / 4)
        errors.append(timed["delay"][cycle] - period)
        up.append(np.trapezoid(waves[CORE + "up"][window], t[window]) / vdd)
        down.append(np.trapezoid(waves[CORE + "dn"][window], t[window]) / vdd)
        before, after = np.interp([edge - period / 4, edge + 3 * period / 4], t, control_vdiff)
        charge.append(-(after - before) * capacitance / 2)
        held.append(before)
    if not np.all(np.isfinite(errors)):
        raise SimulationError("the run lost tap4 edges")
    return tuple(np.array(values) for values in (errors, up, down, charge, held))


def detector(deck, curve, nodes, start_vdiff):
    """Charge that the detector and pumps move in one cycle against tap4 error.

    The control nodes are free, with their real capacitance, pumps and
    common-mode loop, while the line is set to a new error each cycle
    through forced vbp and vbn levels (nodes holds the bias transfer and the
    capacitance). The error changes from cycle to cycle about as the loop's
    does in a large step, because the pumps keep some charge from one pulse
    to the next. The change of Vdiff across each cycle gives the charge. The
    control nodes start at the start level with start high, as the loop
    does. The cycle nearest lock gives the slewing nodes' edges for the
    kicks.
    """
    period = 1.0 / curve["frequency"]
    vdiff, error = error_map(curve)
    # the trajectory stays within what the band reaches over the tuning curve
    if not (error[0] < -DETECTOR_REACH and error[-1] > DETECTOR_REACH):
        raise SimulationError("band %d reaches only %.0f to %.0f ps of one period"
                              % (curve["band"], error[0] * 1e12, error[-1] * 1e12))
    rise = [e for e in DETECTOR_RISE if e < 0.95 * error[-1]] + [0.95 * error[-1]]
    wanted = np.array(descent(max(-450e-12, 0.95 * error[0])) + rise)
    points = np.concatenate([np.full(DETECTOR_LEAD, np.interp(wanted[0], error, vdiff)),
                             np.interp(wanted, error, vdiff)])
    lock = float(np.interp(0.0, error, vdiff))

    saved = LINE_NODES + [CORE + "up", CORE + "dn", "xdut.vctrl_p", "xdut.vctrl_n"]
    kicked = kick_nodes(deck)
    saved += [entry[0] for entry in kicked if entry[0] not in saved]
    waves, timed, (vbp, vbn) = stepped_line(deck, curve, nodes, points, start_vdiff, "{vdd}", "detector",
                                            "phase detector and pumps", saved)
    errors, up, down, charge, held = cycle_charges(waves, timed, deck.vdd, period, nodes["capacitance"],
                                                   range(DETECTOR_LEAD, len(points) - 1))
    figures = detector_figures(errors, up, down)
    figures.update(charge_curve(errors, charge, held, nodes))

    # the cycle nearest lock, where the kicks will be placed
    nearest = DETECTOR_LEAD + int(np.argmin(np.abs(errors)))
    figures["edges"] = node_edges(waves, deck.vdd, timed["starts"][nearest], period, kicked)
    figures["lock_bias"] = dict(vdiff=lock, vbp=float(vbp[nearest]), vbn=float(vbn[nearest]), vcm=nodes["vcm"])
    return figures


def small_signal(deck, curve, nodes, start, pace=SMALL_PACE):
    """Charge against tap4 error while the error shrinks from start at pace near lock.

    The deck is the detector's, with start low and Vdiff held at the band's
    lock point until preset falls after LEAD cycles, once the band
    capacitors' floating plates have settled. The line then runs
    SMALL_LEAD cycles at its lock point before it steps to start and
    through paced(start, pace=pace). The last error is held one more cycle,
    whose replica edge closes it. Returns each cycle's error, charge and the
    Vdiff held at its start.
    """
    period = 1.0 / curve["frequency"]
    vdiff, error = error_map(curve)
    wanted = np.array(paced(start, pace=pace))
    if not (error[0] < -abs(start) / 0.95 and error[-1] > abs(start) / 0.95):
        raise SimulationError("band %d reaches only %.0f to %.0f ps of one period"
                              % (curve["band"], error[0] * 1e12, error[-1] * 1e12))
    steps = np.interp(wanted, error, vdiff)
    lead = LEAD + SMALL_LEAD
    lock = float(np.interp(0.0, error, vdiff))
    points = np.concatenate([np.full(lead, lock), steps, steps[-1:]])

    name = "small_signal_%s" % ("late" if start > 0 else "early")
    saved = LINE_NODES + [CORE + "up", CORE + "dn", "xdut.vctrl_p", "xdut.vctrl_n"]
    waves, timed, _ = stepped_line(deck, curve, nodes, points, lock, "0", name,
                                   "small-signal charge gain, %s side" % name.split("_")[-1], saved,
                                   preset_cycles=LEAD, hold=True)
    errors, _, _, charge, held = cycle_charges(waves, timed, deck.vdd, period, nodes["capacitance"],
                                               range(lead, len(points) - 1))
    return errors, charge, held


class NoRestoringGain(ValueError):
    """The detector and pumps give no charge that grows with the error near zero."""

    def __init__(self, slope):
        super().__init__("small-signal charge gain %.3g A is not positive" % slope)
        self.slope = slope


def small_signal_gain(errors, charge, held, nodes, reference, span=SMALL_SPAN):
    """Least-squares slope and offset of charge against error within span of zero, at Vdiff = reference.

    Each point is first scaled by the pumps' DC droop (the mean of both
    directions) from the Vdiff where it was taken. Each sign of error needs
    three points or more within span.
    """
    errors, charge, held = (np.asarray(values, dtype=float) for values in (errors, charge, held))
    if not (errors.ndim == 1 and errors.shape == charge.shape == held.shape):
        raise ValueError("errors, charge and held Vdiff must be lists of one length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charge)) and np.all(np.isfinite(held))):
        raise ValueError("the small-signal run holds unfinished values")

    droop = [np.interp(reference, nodes["pump_vdiff"], nodes[table])
             / np.interp(held, nodes["pump_vdiff"], nodes[table]) for table in ("pump_up", "pump_down")]
    scaled = charge * (droop[0] + droop[1]) / 2
    near = np.abs(errors) <= span
    late, early = np.count_nonzero(near & (errors > 0)), np.count_nonzero(near & (errors < 0))
    if late < 3 or early < 3:
        raise ValueError("%d late and %d early errors within %.0f ps, three of each needed"
                         % (late, early, span * 1e12))
    slope, intercept = np.polyfit(errors[near], scaled[near], 1)
    if not slope > 0:
        raise NoRestoringGain(float(slope))
    residual = scaled[near] - (slope * errors[near] + intercept)
    return dict(small_signal_gain=float(slope), small_signal_offset=float(-intercept / slope),
                small_signal_residual=float(np.sqrt(np.mean(residual ** 2))),
                small_signal_points=int(late + early), small_signal_vdiff=float(np.mean(held)))


def charge_curve(errors, charge, held, nodes):
    """Charge against error at one Vdiff, each point scaled by the pumps' DC droop from where it was taken."""
    reference = float(np.mean(held))
    scaled = []
    for error, value, vdiff in zip(errors, charge, held):
        table = nodes["pump_up"] if value > 0 else nodes["pump_down"]
        current = np.interp([vdiff, reference], nodes["pump_vdiff"], table)
        scaled.append(value * current[1] / current[0])
    order = np.argsort(errors)
    return dict(charge_vdiff=reference, vdiff_spread=float(np.ptp(held)),
                charge_error=[float(e) for e in errors[order]],
                charge=[float(q) for q in monotonic(np.array(scaled)[order])])


def monotonic(values):
    """Closest non-decreasing sequence in least squares (adjacent violators pooled)."""
    blocks = []
    for value in values:
        blocks.append([float(value), 1])
        while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
            value, count = blocks.pop()
            blocks[-1] = [(blocks[-1][0] * blocks[-1][1] + value * count) / (blocks[-1][1] + count),
                          blocks[-1][1] + count]
    return [value for value, count in blocks for _ in range(count)]


def detector_figures(errors, up, down, fit_span=20e-12):
    """Gain, offset, dead zone and least pulse of the detector from pulse widths against error.

    The offset is the error at which up and dn balance, the gain the slope
    of their difference within fit_span of it, and the dead zone the widest
    span of adjacent points between which the slope falls below half that
    gain.
    """
    errors = np.asarray(errors, dtype=float)
    net = np.asarray(up, dtype=float) - np.asarray(down, dtype=float)
    if errors.size < 6 or not np.all(np.isfinite(errors)) or not np.all(np.isfinite(net)):
        raise ValueError("detector sweep has %d points or unfinished values" % errors.size)
    order = np.argsort(errors)
    errors, net = errors[order], net[order]
    up, down = np.asarray(up, dtype=float)[order], np.asarray(down, dtype=float)[order]
    if np.any(np.diff(errors) <= 0):
        raise ValueError("two detector points share one error")

    crossing = np.flatnonzero((net[:-1] < 0) & (net[1:] >= 0))
    if crossing.size != 1:
        raise ValueError("up and dn balance %d times over the sweep" % crossing.size)
    k = crossing[0]
    offset = errors[k] - net[k] * (errors[k + 1] - errors[k]) / (net[k + 1] - net[k])

    near = np.abs(errors - offset) <= fit_span
    if np.count_nonzero(near) < 3:
        raise ValueError("fewer than three points within %.0f ps of the offset" % (fit_span * 1e12))
    gain = np.polyfit(errors[near], net[near], 1)[0]
    if not gain > 0:
        raise ValueError("detector gain %.3g is not positive" % gain)

    slopes = np.diff(net) / np.diff(errors)
    longest = run = 0.0
    for width, slope in zip(np.diff(errors), slopes):
        run = run + width if slope < gain / 2 else 0.0
        longest = max(longest, run)

    least = float(np.interp(offset, errors, (up + down) / 2))
    return dict(detector_gain=float(gain), detector_offset=float(offset),
                detector_dead_zone=float(longest), detector_pulse=least)


# ---------------------------------------------------------------------------
# Device noise at the cycle's bias points
# ---------------------------------------------------------------------------

# A node is held at mid-supply by a source through a large inductor, which
# is open at every noise frequency, and loaded by a large capacitor. The
# noise current into the node is then its noise voltage times omega C.
HOLD_L = 1.0
HOLD_C = 1e-6
NOISE_SWEEP = "dec 10 1k 10g"

# Node: the cell and its connections, the node held, and the nodes after it
# forced to the level they take once the edge has passed, so that no
# inverter downstream rests at its switching point. Inputs sit at the level
# after the reference's rising edge, so the device that drives the held
# node is on, as it is while that node slews. The stage cases each take a
# whole line, because the drawn line is extracted as one block, and hold a
# node of its first or fourth stage; the held fourth-stage output keeps the
# dummy stage's input load, with that stage's first node forced.
LINE_CASE = "x{case} vdd 0 nref vctrl_p vctrl_n b4 b3 b2 b1 b0 vdd {case}_n1 {case}_n2 {case}_n3 {case}_n4 vcdl"
NOISE_NODES = {
    "stage_a":   (LINE_CASE.format(case="sa"), "xsa.a1", {"xsa.b1": "{vdd}"}),
    "stage_b":   (LINE_CASE.format(case="sb"), "xsb.b1", {"{mid_sb}": "0"}),
    "stage_mid": (LINE_CASE.format(case="sm"), "{mid_sm}", {"sm_n1": "{vdd}"}),
    "stage_out": (LINE_CASE.format(case="so"), "so_n4", {"xso.a5": "0"}),
    "in_n1":     ("xi1 vdd 0 vdd i1_out i1_aux in_buf", "xi1.n1", {"xi1.n2": "{vdd}"}),
    "in_n2":     ("xi2 vdd 0 vdd i2_out i2_aux in_buf", "xi2.n2", {"xi2.m3": "0", "xi2.m5": "0"}),
    "in_m3":     ("xi3 vdd 0 vdd i3_out i3_aux in_buf", "xi3.m3", {"i3_out": "{vdd}"}),
    "in_out":    ("xi4 vdd 0 vdd i4_out i4_aux in_buf", "i4_out", {}),
    "tap_out":   ("xtb vdd 0 vdd tb_out tap_buf", "tb_out", {}),
}
LINE_CASES = ("sa", "sb", "sm", "so")

NODE_NOISE_DECK = """\
* gemlin model: device noise at bias points
{includes}
vdd vdd 0 {{vdd}}
xref vdd 0 vdd nref pref ref_bias
vcp vctrl_p 0 {vctrl_p}
vcn vctrl_n 0 {vctrl_n}
{bands}
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1
{cells}
.control
op
{currents}
{runs}
echo "noise_done = 1"
.endc
.end
"""


def node_noise(deck, band, vdiff, vcm):
    """Noise current into each slewing node of a stage, the receiver and a tap buffer (A^2/Hz)."""
    mids = {"mid_%s" % case: "x%s.%s" % (case, stage_mid(deck, 1)) for case in LINE_CASES}
    cells, holders, currents, runs = [], [], [], []
    for name, (instance, node, forced) in NOISE_NODES.items():
        node = node.format(**mids)
        forced = {after.format(**mids): level for after, level in forced.items()}
        cells.append(instance)
        cells += ["vf_%s_%d %s 0 %s" % (name, index, after, level)
                  for index, (after, level) in enumerate(forced.items())]
        cells.append("vh_%s h_%s 0 {vdd/2}\nlh_%s h_%s %s %g\nch_%s %s 0 %g"
                     % (name, name, name, name, node, HOLD_L, name, node, HOLD_C))
        currents.append('let i_%s = i(vh_%s)\necho "hold_%s = $&i_%s"' % (name, name, name, name))
        # each noise run leaves a spectrum plot and an integral plot, in that order
        runs.append("noise v(%s) vnoise %s\nsetplot noise%d\nwrdata noise_%s.txt onoise_spectrum"
                    % (node, NOISE_SWEEP, 2 * len(runs) + 1, name))
        holders.append(name)

    # the bias noise is taken apart, so each line's bias outputs are shorted for AC here
    for case in LINE_CASES:
        cells.append("cbp_%s x%s.vbp 0 1\ncbn_%s x%s.vbn 0 1" % (case, case, case, case))

    text = NODE_NOISE_DECK.format(includes=deck.includes, vctrl_p=vcm + vdiff / 2, vctrl_n=vcm - vdiff / 2,
                                  bands=band_levels(band), cells="\n".join(cells),
                                  currents="\n".join(currents), runs="\n".join(runs))
    figures = deck.run(text, "node_noise")
    spice_io.require(figures, ["noise_done"] + ["hold_" + name for name in holders])

    spectra = {}
    for name in holders:
        # a hold on a node that is not there would carry no current
        if not abs(figures["hold_" + name]) > 1e-6:
            raise SimulationError("node of %s is not held: %.3g A" % (name, figures["hold_" + name]))
        data = spice_io.read_wrdata(deck.folder / ("noise_%s.txt" % name), ["onoise"])
        omega = 2 * math.pi * data["time"]
        spectra[name] = (data["time"], (data["onoise"] * omega * HOLD_C) ** 2)
    return spectra


BIAS_NOISE_DECK = """\
* gemlin model: bias noise as line delay
{includes}
vdd vdd 0 {{vdd}}
xref vdd 0 vdd nref pref ref_bias
vcp vctrl_p 0 {vctrl_p}
vcn vctrl_n 0 {vctrl_n}
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1
{bands}
xline vdd 0 nref vctrl_p vctrl_n b4 b3 b2 b1 b0 0 n1 n2 n3 n4 vcdl
* line delay in ps that vbn and vbp move together
bdelay delay 0 v = {vbn_gain} * v(xline.vbn) + {vbp_gain} * v(xline.vbp)
.control
noise v(delay) vnoise {sweep}
setplot noise1
wrdata bias_noise.txt onoise_spectrum
echo "noise_done = 1"
.endc
.end
"""


def bias_noise(deck, band, vdiff, vcm, vbn_gain, vbp_gain):
    """Line delay noise (s^2/Hz) from the bias stage and reference, through vbn and vbp together.

    The gains are the line's delay change per volt on each bias node, so the
    part of the noise that both nodes share is added in its own phase.
    """
    text = BIAS_NOISE_DECK.format(includes=deck.includes, vctrl_p=vcm + vdiff / 2, vctrl_n=vcm - vdiff / 2,
                                  bands=band_levels(band), vbn_gain=vbn_gain * 1e12, vbp_gain=vbp_gain * 1e12,
                                  sweep=NOISE_SWEEP)
    spice_io.require(deck.run(text, "bias_noise"), ["noise_done"])
    data = spice_io.read_wrdata(deck.folder / "bias_noise.txt", ["onoise"])
    return data["time"], (data["onoise"] * 1e-12) ** 2


def control_noise(deck, vdiff, vcm):
    """Differential noise current on the control nodes (A^2/Hz), pumps idle and pumps on.

    Each node is held through an inductor and loaded by a large capacitor,
    and the detector outputs are forced for the pumps-on case.
    """
    hold = "\n".join([
        "vhp hp 0 %.6g" % (vcm + vdiff / 2),
        "vhn hn 0 %.6g" % (vcm - vdiff / 2),
        "lhp hp xdut.vctrl_p %g" % HOLD_L, "lhn hn xdut.vctrl_n %g" % HOLD_L,
        "chp xdut.vctrl_p 0 %g" % HOLD_C, "chn xdut.vctrl_n 0 %g" % HOLD_C])
    result = {}
    for case, levels in (("idle", None), ("on", (deck.vdd, 0, deck.vdd, 0))):
        extra = hold + "\nvnoise noise_in 0 dc 0 ac 1\nrnoise noise_in 0 1"
        if levels:
            extra += "\n" + PUMP_DRIVE.format(core=CORE).format(up=levels[0], up_b=levels[1], dn=levels[2], dn_b=levels[3])
        control = ("noise v(xdut.vctrl_p, xdut.vctrl_n) vnoise %s\nsetplot noise1\n"
                   'wrdata control_noise_%s.txt onoise_spectrum\necho "noise_done = 1"' % (NOISE_SWEEP, case))
        text = top_deck(deck, "control node noise, pumps %s" % case, control, preset="0", extra=extra)
        spice_io.require(deck.run(text, "control_noise_" + case), ["noise_done"])
        data = spice_io.read_wrdata(deck.folder / ("control_noise_%s.txt" % case), ["onoise"])
        omega = 2 * math.pi * data["time"]
        result[case] = (data["time"], (data["onoise"] * omega * HOLD_C) ** 2)
    return result


# ---------------------------------------------------------------------------
# Impulse sensitivity
# ---------------------------------------------------------------------------

KICK_CHARGE   = 2e-15
KICK_WIDTH    = 20e-12
KICK_LEAD     = 5          # cycles before the first kick
KICK_BASELINE = 5          # every fifth cycle carries no kick

# Slewing nodes on the path of the reference's rising edge, in order, with
# the direction each one moves, the noise point that stands for it, the
# number of kicks across its edge, the group it is kicked in, and the span
# of the kicks in slew times before and after its crossing. Stage 2 stands
# for every stage. A starved node is sensitive only over its own ramp, so
# its span is narrow. Each cycle takes one kick of each group, because the
# receiver's kicks are read at n0, the line's between n0 and n4 and the tap
# buffer's between n4 and tap4.
KICK_NODES = [
    ("xdut.xcore.xin.n1",        "fall", "in_n1",     3,  "receiver", (2.0, 1.5)),
    ("xdut.xcore.xin.n2",        "rise", "in_n2",     3,  "receiver", (2.0, 1.5)),
    ("xdut.xcore.xin.m3",        "fall", "in_m3",     4,  "receiver", (2.0, 1.5)),
    ("xdut.xcore.n0",            "rise", "in_out",    4,  "receiver", (2.0, 1.5)),
    ("xdut.xcore.n1",            "rise", None,        0,  None,       None),
    ("xdut.xcore.xline.a2",      "fall", "stage_a",   8,  "line",     (1.2, 0.6)),
    ("xdut.xcore.xline.b2",      "rise", "stage_b",   8,  "line",     (1.2, 0.6)),
    ("xdut.xcore.xline.{mid}",   "fall", "stage_mid", 4,  "line",     (2.0, 1.5)),
    ("xdut.xcore.n2",            "rise", "stage_out", 4,  "line",     (2.0, 1.5)),
    ("xdut.xcore.n3",            "rise", None,        0,  None,       None),
    ("xdut.xcore.n4",            "rise", None,        0,  None,       None),
    ("tap4",                     "fall", "tap_out",   4,  "tap",      (2.0, 1.5)),
]
KICK_GROUPS = {"receiver": (None, "xdut.xcore.n0"), "line": ("xdut.xcore.n0", "xdut.xcore.n4"),
               "tap": ("xdut.xcore.n4", "tap4")}


def flat_line(deck):
    """True when the line in the netlist is the drawn one, extracted flat.

    Magic names a stage's inner net xs2/mid, which the flat netlist gives as
    xs2_mid; the schematic keeps the hierarchy (xs2.mid).
    """
    return deck.source == "extracted line"


def stage_mid(deck, stage):
    """Stage's inner node mid inside a line instance, as the netlist names it."""
    return ("xs%d_mid" if flat_line(deck) else "xs%d.mid") % stage


def kick_nodes(deck):
    """KICK_NODES with stage 2's inner node named as the netlist names it."""
    mid = stage_mid(deck, 2)
    return [(node.format(mid=mid),) + tuple(rest) for node, *rest in KICK_NODES]


def node_edges(waves, vdd, start, period, kicked):
    """Crossing time and 20 % to 80 % slew time of each kick node after one source edge."""
    t = waves["time"]
    reached = start
    edges = {}
    for node, edge, _, _, _, _ in kicked:
        times = measure.crossings(t, waves[node], vdd / 2, edge)
        later = times[times >= reached]
        if later.size == 0 or later[0] - start > 2 * period:
            raise SimulationError("no %s edge of %s after %.4g s" % (edge, node, start))
        crossing = later[0]
        low = measure.crossings(t, waves[node], 0.2 * vdd, edge)
        high = measure.crossings(t, waves[node], 0.8 * vdd, edge)
        before = np.concatenate([low[low <= crossing], high[high <= crossing]])
        after = np.concatenate([low[low >= crossing], high[high >= crossing]])
        if before.size == 0 or after.size == 0:
            raise SimulationError("edge of %s has no 20 %% and 80 %% crossings" % node)
        edges[node] = (crossing - start, after.min() - before.max())
        reached = crossing
    return edges


def kick_schedule(edges, kicked):
    """(cycle, node, group, offset from the node's crossing) of every kick.

    Every KICK_BASELINE-th cycle from KICK_LEAD on is left quiet.
    """
    queues = {group: [] for group in KICK_GROUPS}
    for node, _, _, count, group, (before, after) in [entry for entry in kicked if entry[3]]:
        crossing, slew = edges[node]
        queues[group] += [(node, float(offset)) for offset in np.linspace(-before * slew, after * slew, count)]
    schedule = []
    cycle = KICK_LEAD
    while any(queues.values()):
        if (cycle - KICK_LEAD) % KICK_BASELINE != KICK_BASELINE - 1:
            for group, queue in queues.items():
                if queue:
                    node, offset = queue.pop(0)
                    schedule.append((cycle, node, group, offset))
        cycle += 1
    return schedule, cycle + 1


def impulse_sensitivity(deck, band, bias, edges, period):
    """Shift of each node's edge per unit charge kicked into it, against the kick's time.

    The line runs at the lock point with vbp and vbn forced there (bias holds
    vdiff, vbp and vbn), and the loop's detector and pumps on free control
    nodes. Quiet cycles give the baseline, which still drifts while the band
    capacitors' floating plates settle.
    """
    schedule, cycles = kick_schedule(edges, kick_nodes(deck))
    starts = source_edges(period, cycles)
    height = KICK_CHARGE / (KICK_WIDTH / 2)
    pulses = {}
    for cycle, node, _, offset in schedule:
        at = starts[cycle] + edges[node][0] + offset - KICK_WIDTH / 2
        pulses.setdefault(node, []).append("%.6g 0 %.6g %.6g %.6g 0" % (at, at + KICK_WIDTH / 2, height, at + KICK_WIDTH))
    sources = ["ik%d 0 %s pwl(0 0 %s)" % (index, node, " ".join(points))
               for index, (node, points) in enumerate(pulses.items())]
    release = FIRST + 1.2 * period
    extra = "\n".join([
        ".ic v(xdut.vctrl_p)=%.5f v(xdut.vctrl_n)=%.5f" % (bias["vcm"] + bias["vdiff"] / 2,
                                                          bias["vcm"] - bias["vdiff"] / 2),
        "vfbp %svbp 0 %.6g" % (BIAS, bias["vbp"]), "vfbn %svbn 0 %.6g" % (BIAS, bias["vbn"])] + sources)
    preset = "pwl(0 {vdd} %.6g {vdd} %.6g 0)" % (release, release + 50e-12)
    control = "tran 10p %.6g\n%s" % (FIRST + (cycles + TAIL) * period, wrdata("kicks", LINE_NODES))
    text = top_deck(deck, "impulse sensitivity", control, period=period, bands=band_levels(band), preset=preset,
                    extra=extra)
    waves = transient(deck, "kicks", text, LINE_NODES)

    steps = line_cycles(waves, deck.vdd, period, cycles)["steps"]
    times = dict(zip(LINE_CHAIN, steps))
    kicked = {cycle for cycle, _, _, _ in schedule}
    quiet = np.array([c for c in range(KICK_LEAD - 1, cycles) if c not in kicked])
    sensitivity = {}
    for group, (start, stop) in KICK_GROUPS.items():
        span = times[stop] - (starts if start is None else times[start])
        if not np.all(np.isfinite(span[quiet])):
            raise SimulationError("the kick run lost an edge between %s and %s" % (start, stop))
        baseline = np.interp(np.arange(cycles), quiet, span[quiet])
        for cycle, node, kicked_group, offset in schedule:
            if kicked_group == group:
                sensitivity.setdefault(node, []).append((offset, (span[cycle] - baseline[cycle]) / KICK_CHARGE))
    return {node: np.array(points) for node, points in sensitivity.items()}
# ---------------------------------------------------------------------------
# Band search
# ---------------------------------------------------------------------------

# The fifth cycle of a trial read within 0.7 ps of the eighth in the five
# trials of the loop bench at tt_27C_1v20 (signoff sim at commit d3a03eb,
# bands 8 to 16), far inside the 65 ps to 100 ps between one band and the
# next, so five cycles are timed.
SEARCH_CYCLES = 5


def search_trial(deck, frequency, vcm, trial):
    """Line delay of one search trial: the top with preset high and Vdiff = 0, last of SEARCH_CYCLES cycles."""
    period = 1.0 / frequency
    name = "search_%02d" % trial
    control = "tran 10p %.6g\n%s" % (FIRST + (SEARCH_CYCLES + TAIL) * period, wrdata(name, LINE_NODES))
    text = top_deck(deck, "search trial %d" % trial, control, period=period, bands=band_levels(trial),
                    extra=FORCED.format(vcm=vcm, vd="0"))
    return line_cycles(transient(deck, name, text, LINE_NODES), deck.vdd, period, SEARCH_CYCLES)["delay"][-1]


def search_band(deck, frequency, vcm):
    """Band that the binary search picks: a bit stays set while the line is not longer than the period.

    Each trial runs the top with preset high and Vdiff = 0, as the search
    does, and times the last of SEARCH_CYCLES cycles, once the band
    capacitors' floating plates have mostly settled. Two bits are decided a
    round: the trial of the first runs beside both trials that the second
    may need, so five bits take three rounds and seven trials, and the band
    is the one that the trials in sequence give.
    """
    period = 1.0 / frequency

    def passes(delay):
        # a trial that loses its edges is too slow
        return bool(np.isfinite(delay) and delay <= period)

    code = 0
    bits = [16, 8, 4, 2, 1]
    with ThreadPoolExecutor(3) as pool:
        while bits:
            first = bits.pop(0)
            second = bits.pop(0) if bits else 0
            trials = [code | first] + ([code | second, code | first | second] if second else [])
            runs = {trial: pool.submit(search_trial, deck, frequency, vcm, trial) for trial in trials}
            if passes(runs[code | first].result()):
                code |= first
            if second and passes(runs[code | second].result()):
                code |= second
    return code
