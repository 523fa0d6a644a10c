# ---------------------------------------------------------------------------
# loop.py    Transistor loop run at one corner
# ---------------------------------------------------------------------------

import sys
import time

import numpy as np

from gemlin import measure, spice_io
from gemlin.ngspice import Deck, SimulationError, band_sources

PERIOD       = 2.0e-9      # 500 MHz reference
VCM          = 0.35
WINDOW       = 0.30        # Vdiff reach of the control window
START_SHORT  = 0.75        # the line starts a quarter period short
PRESET_FALL  = 0.8e-9      # between reference edges, not retimed
RUN_CYCLES   = 150
LOCK_CYCLES  = 64
LOCK_BOUND   = 40e-12      # the specification's static-error limit
LOCK_SPREAD  = 4e-12       # error may wander this much while locked
LOCK_DRIFT   = 2e-3        # Vdiff may move this much while locked
SETTLE_BOUND = 5e-12       # settled: within this of the final error

LEVELS = ("spice/vcdl.spice", "spice/dll_core.spice", "spice/gemlin_dll.spice")


# ---------------------------------------------------------------------------
# Line delay
# ---------------------------------------------------------------------------

LINE_DECK = """\
* gemlin loop: line delay
{includes}
vdd vdd 0 {{vdd}}
xref vdd 0 vdd nref pref ref_bias
vcp vctrl_p 0 {vctrl_p}
vcn vctrl_n 0 {vctrl_n}
{bands}
vclk src 0 pulse(0 {{vdd}} 1n 50p 50p {high} {period})
rs src ref 50
xin vdd 0 ref n0 aux in_buf
xline vdd 0 nref vctrl_p vctrl_n b4 b3 b2 b1 b0 n0 n1 n2 n3 n4 vcdl
xtr vdd 0 n0 rref tap_buf
xt4 vdd 0 n4 tap4 tap_buf
xsr vdd 0 rref vin hold_r sample_load
xs4 vdd 0 tap4 vin hold_4 sample_load
xdr vdd 0 rref rref tap_dummy
xd4 vdd 0 tap4 tap4 tap_dummy
vvin vin 0 0.6
.tran 10p {stop}
.control
run
{measure}
echo "line_ps = $&line_ps"
.endc
.end
"""

# The second edge is timed: the first one after the operating point is slower,
# because the band capacitors' floating plates still sit at their DC level.
ISOLATED = """\
meas tran t_ref when v(rref)={vdd/2} fall=2
meas tran t_tap when v(tap4)={vdd/2} fall=2
let line_ps = (t_tap - t_ref)*1e12"""

# Each reference edge pairs with the first tap4 edge half a period later,
# which holds for a line between half and one and a half periods.
PERIODIC = """\
meas tran r8 when v(rref)={vdd/2} fall=8
meas tran r9 when v(rref)={vdd/2} fall=9
let w8 = r8 + 1e-9
let w9 = r9 + 1e-9
set w8 = "$&w8"
set w9 = "$&w9"
meas tran q8 when v(tap4)={vdd/2} fall=1 td=$w8
meas tran q9 when v(tap4)={vdd/2} fall=1 td=$w9
let line_ps = ((q8 - r8) + (q9 - r9)) / 2 * 1e12"""


def line_delay(deck, code, vdiff, periodic=False):
    clock = dict(high="0.95n", period="2n", stop="24n") if periodic else dict(high="7.95n", period="16n", stop="30n")
    text = LINE_DECK.format(includes=deck.includes, bands=band_sources(code),
                            vctrl_p=VCM + vdiff / 2, vctrl_n=VCM - vdiff / 2,
                            measure=PERIODIC if periodic else ISOLATED, **clock)
    name = "%s_%02d_%+.3f" % ("periodic" if periodic else "line", code, vdiff)
    figures = deck.run(text, name)
    return spice_io.require(figures, ["line_ps"])["line_ps"] * 1e-12


def search_band(deck):
    # Successive approximation at Vdiff = 0, as the controller's search: a
    # bit stays set while the line is not longer than the period.
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if line_delay(deck, code | bit, 0.0) <= PERIOD:
            code |= bit
    return code


def preset_vdiff(deck, code, target):
    # Secant steps on the line as it runs at 500 MHz; it is close to linear.
    points = [(v, line_delay(deck, code, v, periodic=True)) for v in (-WINDOW, 0.0)]
    for _ in range(2):
        (v0, d0), (v1, d1) = points[-2], points[-1]
        vdiff = v1 + (target - d1) * (v1 - v0) / (d1 - d0)
        vdiff = float(np.clip(vdiff, -1.5 * WINDOW, WINDOW))
        points.append((vdiff, line_delay(deck, code, vdiff, periodic=True)))
        if abs(points[-1][1] - target) < 2e-12:
            break
    return points[-1][0]


# ---------------------------------------------------------------------------
# Closed loop
# ---------------------------------------------------------------------------

LOOP_DECK = """\
* gemlin loop: closed loop on transistors
{includes}
.ic v(xdut.vctrl_p)={vctrl_p} v(xdut.vctrl_n)={vctrl_n}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vpre preset 0 pwl(0 {{vdd}} {preset_fall} {{vdd}} {preset_end} 0)
{bands}
vclk src 0 pulse(0 {{vdd}} 0.5n 50p 50p 0.95n 2n)
rs src ref 50
xdut vdd 0 ref tap1 tap2 tap3 tap4 b4 b3 b2 b1 b0 preset vdd en
+ s1 s2 s3 s4 win_hi win_lo ref_ok gemlin_dll
xs1 vdd 0 tap1 vin hold_1 sample_load
xs2 vdd 0 tap2 vin hold_2 sample_load
xs3 vdd 0 tap3 vin hold_3 sample_load
xs4 vdd 0 tap4 vin hold_4 sample_load
vvin vin 0 0.6
.tran 10p {stop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(xdut.rref) v(tap1) v(tap2) v(tap3) v(tap4) v(xdut.vctrl_p) v(xdut.vctrl_n) i(vdd) v(s1) v(s2) v(s3) v(s4)
echo "loop_done = 1"
.endc
.end
"""

WAVES = ["rref", "tap1", "tap2", "tap3", "tap4", "vctrl_p", "vctrl_n", "idd", "s1", "s2", "s3", "s4"]


def run_loop(deck, code, vdiff):
    text = LOOP_DECK.format(includes=deck.includes, bands=band_sources(code),
                            vctrl_p=VCM + vdiff / 2, vctrl_n=VCM - vdiff / 2,
                            preset_fall="%gn" % (PRESET_FALL * 1e9),
                            preset_end="%gn" % (PRESET_FALL * 1e9 + 0.05),
                            stop="%gn" % (RUN_CYCLES * PERIOD * 1e9))
    figures = deck.run(text, "loop")
    spice_io.require(figures, ["loop_done"])
    return spice_io.read_wrdata(deck.folder / "loop.txt", WAVES)


def analyse(waves, vdd):
    t = waves["time"]
    level = vdd / 2
    ref_edges = measure.crossings(t, waves["rref"], level, "fall")
    tap_edges = measure.crossings(t, waves["tap4"], level, "fall")
    tap_edges = tap_edges[tap_edges > PRESET_FALL + PERIOD]
    if tap_edges.size < LOCK_CYCLES + 8:
        raise SimulationError("the last tap gave %d edges after release" % tap_edges.size)

    errors = measure.static_error(ref_edges, tap_edges, PERIOD)
    vdiff = np.interp(tap_edges, t, waves["vctrl_p"] - waves["vctrl_n"])

    last = slice(-LOCK_CYCLES, None)
    final = float(np.mean(errors[-32:]))
    locked = (np.max(np.abs(errors[last])) <= LOCK_BOUND
              and np.ptp(errors[last]) <= LOCK_SPREAD
              and np.ptp(vdiff[last]) <= LOCK_DRIFT)

    try:
        settled_at = measure.settle_time(tap_edges, errors - final, SETTLE_BOUND, LOCK_CYCLES // 2)
        settle = settled_at - PRESET_FALL
    except ValueError:
        settle = float("nan")

    window = (t >= tap_edges[-32]) & (t <= tap_edges[-1])
    power = -float(np.mean(waves["idd"][window])) * vdd

    # tap_sampler gives the line-node level, the complement of the tap: tap1
    # falls a quarter period after the sampling edge and tap3 a quarter period
    # before it, so a line of one period reads s1 low and s3 high
    samples = {name: int(waves[name][-1] > vdd / 2) for name in ("s1", "s2", "s3", "s4")}
    guard = int(samples["s1"] == 0 and samples["s3"] == 1)

    spacing = measure.spacing_errors(
        [measure.crossings(t, waves[name], level, "fall")[-33:] for name in ("tap1", "tap2", "tap3", "tap4")],
        PERIOD)

    return dict(locked=int(locked), static_error_ps=abs(final) * 1e12,
                static_signed_ps=final * 1e12, start_error_ps=errors[0] * 1e12,
                settle_ns=settle * 1e9, power_mw=power * 1e3,
                lock_vdiff_mv=float(np.mean(vdiff[-32:])) * 1e3,
                loop_spacing_ps=float(measure.worst(spacing)[0]) * 1e12,
                sampled_s1=samples["s1"], sampled_s2=samples["s2"], sampled_s3=samples["s3"],
                sampled_s4=samples["s4"], guard_polarity_ok=guard), tap_edges, errors, vdiff


def plot(path, tap_edges, errors, vdiff, figures):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(tap_edges * 1e9, errors * 1e12, ".", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("tap4 error (ps)")
    top.set_title("Gemlin lock from D = 0.75T, %s, band %d" % (figures["corner"], figures["band"]), fontsize=9)
    bottom.plot(tap_edges * 1e9, vdiff * 1e3)
    bottom.set_ylabel("Vdiff (mV)")
    bottom.set_xlabel("time (ns)")
    fig.text(0.01, 0.01, "generated by gemlin/loop.py (transistor schematic run)", fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    started = time.time()
    deck = Deck.from_environment(LEVELS)
    vdd = deck.vdd

    code = search_band(deck)
    vdiff = preset_vdiff(deck, code, START_SHORT * PERIOD)
    print("band = %d" % code)
    print("preset_vdiff_mv = %.1f" % (vdiff * 1e3))

    waves = run_loop(deck, code, vdiff)
    figures, tap_edges, errors, vdiff_trace = analyse(waves, vdd)
    figures["run_seconds"] = time.time() - started

    # a run that never settles prints settled = 0 and no settling time
    figures["settled"] = int(np.isfinite(figures["settle_ns"]))
    names = ["locked", "static_error_ps", "static_signed_ps", "start_error_ps", "settled"]
    names += ["settle_ns"] if figures["settled"] else []
    for name in names + ["power_mw", "lock_vdiff_mv", "loop_spacing_ps", "sampled_s1", "sampled_s2",
                 "sampled_s3", "sampled_s4", "guard_polarity_ok", "run_seconds"]:
        print("%s = %.6g" % (name, figures[name]))

    figures.update(corner=deck.corner, band=code)
    plot(deck.folder / "lock_transient.png", tap_edges, errors, vdiff_trace, figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print("loop run failed: %s" % error, file=sys.stderr)
        sys.exit(1)
