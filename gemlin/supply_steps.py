# ---------------------------------------------------------------------------
# supply_steps.py    Transistor loop with a supply step after the controller's lock
# ---------------------------------------------------------------------------

"""The transistor loop at one corner, run twice with vdd stepped by -20 mV and
+20 mV STEP_AFTER after the controller's lock, under signoff sim of
benches/pd.toml (make supply-steps, outside CI). Each run prints whether the
controller's lock flag held from the step to the end and whether the host
read the sticky loss bit clear at the end.
"""

import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from gemlin import characterise, loop, measure, spice_io
from gemlin.ngspice import NICE_LOOP, Deck, SimulationError

FREQUENCY   = 500e6
PERIOD      = 1 / FREQUENCY
STEPS       = {"down": -20e-3, "up": 20e-3}
STEP_AFTER  = 100          # ns from the controller's lock to the step
STEP_RAMP   = 10e-9        # the step's rise or fall time
CYCLES      = 560          # reference cycles of each run
LOSS_RUN    = 32           # the controller's default run of near low, in ref/4 cycles
WATCH_AFTER = 4 * LOSS_RUN * PERIOD + 100e-9   # least run after the step's end
WATCH_HALF  = 20           # host clock half period while it reads status (ns)
TOP         = "supply_cosim"
WRAPPER     = "benches/loop/supply_cosim.sv"
STATUS      = re.compile(r"host status ({0}) ns: locked=([01x]) lost=([01x])".format(spice_io.NUMBER))
STEPPED     = re.compile(r"cosim ({0}) ns: supply step".format(spice_io.NUMBER))

# The loop bench's deck (gemlin/loop.py) with vdd moved by a source in
# series, driven by the controller wrapper's supply_step through a bridge
# whose rise and fall time is the step's ramp.
SUPPLY = "vdd vdd_fixed 0 {{vdd}}\nesupply vdd vdd_fixed step_a 0 {dvdd}"
STEP_BRIDGE = ("abridge_step [step_d] [step_a] bridge_step\n"
               ".model bridge_step dac_bridge out_low=0 out_high=1 out_undef=0 t_rise={ramp} t_fall={ramp}\n")

PROBES = [("rref", "v(xdut.rref)"), ("tap4", "v(tap4)"), ("vdd", "v(vdd)"), ("near", "v(near)"),
          ("preset", "v(preset)"), ("ctrl_locked", "v(ctrl_locked)"), ("vctrl_p", "v(xdut.vctrl_p)"),
          ("vctrl_n", "v(xdut.vctrl_n)")]
WAVES = [name for name, _ in PROBES]


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def step_run(deck, band, name, dvdd):
    """One loop run with vdd moved by dvdd after lock; its waves and the controller's log lines."""
    image = name + ".vvp"
    loop.compile_controller(deck, band, top=TOP, image=image, more_rtl=(WRAPPER,),
                            more_parameters=dict(STEP_AFTER=STEP_AFTER, WATCH_HALF=WATCH_HALF))
    edges = loop.reference_edges(CYCLES, CYCLES)
    text = loop.loop_text(deck, edges, PROBES, title="supply step after lock", name=name, image=image,
                          supply=SUPPLY.format(dvdd="%g" % dvdd), more_out=" step_d",
                          more_bridges=STEP_BRIDGE.format(ramp="%gn" % (STEP_RAMP * 1e9)))
    figures = deck.run(text, name, accept=loop.harmless, nice=NICE_LOOP)
    spice_io.require(figures, ["loop_done"])
    log = (deck.folder / (name + ".log")).read_text()
    waves = spice_io.read_wrdata(deck.folder / (name + ".txt"), WAVES)
    return waves, log


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def status_lines(log):
    """(time s, locked, lost) of every status change that the host printed."""
    return [(float(m.group(1)) * 1e-9, m.group(2), m.group(3)) for m in map(STATUS.search, log.splitlines()) if m]


def judge(waves, log, vdd, dvdd):
    """Whether lock held from the step to the end, and the sticky loss bit that the host read last."""
    stepped = [float(m.group(1)) * 1e-9 for m in map(STEPPED.search, log.splitlines()) if m]
    if len(stepped) != 1:
        raise SimulationError("the controller wrapper stepped the supply %d times, not once" % len(stepped))
    t = waves["time"]
    level = vdd / 2
    step = stepped[0]
    end = float(t[-1])
    if end - step < STEP_RAMP + WATCH_AFTER:
        raise SimulationError("the run ends %.1f ns after the step, short of the %.1f ns it must watch"
                              % ((end - step) * 1e9, (STEP_RAMP + WATCH_AFTER) * 1e9))
    moved = float(np.interp(step + 2 * STEP_RAMP, t, waves["vdd"])) - float(np.interp(step, t, waves["vdd"]))
    if abs(moved - dvdd) > 0.1 * abs(dvdd):
        raise SimulationError("vdd moved %.1f mV, not %.1f mV" % (moved * 1e3, dvdd * 1e3))

    locked = waves["ctrl_locked"] > level
    after = t >= step
    falls = measure.crossings(t, waves["ctrl_locked"], level, "fall")
    lines = status_lines(log)
    late = [line for line in lines if line[0] > step]
    last = lines[-1] if lines else None
    if last is None or last[2] not in "01":
        raise SimulationError("the host printed no readable status")

    ref_edges = measure.crossings(t, waves["rref"], level, "fall")
    tap_edges = measure.crossings(t, waves["tap4"], level, "fall")
    tap_edges = tap_edges[tap_edges > step - 20 * PERIOD]
    errors = measure.static_error(ref_edges, tap_edges, PERIOD)
    before = errors[tap_edges < step]
    moved_by = errors[tap_edges >= step] - (float(np.mean(before)) if before.size else 0.0)
    near_low = 0.0
    lows = measure.crossings(t, waves["near"], level, "fall")
    highs = measure.crossings(t, waves["near"], level, "rise")
    for low in lows[lows > step]:
        back = highs[highs > low]
        near_low = max(near_low, (back[0] if back.size else end) - low)

    return dict(step_ns=step * 1e9, vdd_moved_mv=moved * 1e3, run_after_step_ns=(end - step) * 1e9,
                lock_held=int(bool(np.all(locked[after])) and not np.any(falls > step)),
                sticky_loss=int(last[2]), status_locked=int(last[1] == "1"), status_reads_after_step=len(late),
                tap4_moved_ps=float(moved_by[np.argmax(np.abs(moved_by))]) * 1e12 if moved_by.size else math.nan,
                near_low_ns=near_low * 1e9)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    started = time.time()
    deck = Deck.from_environment(characterise.LEVELS, nice=NICE_LOOP)
    vcm = characterise.quiescent(deck)["vcm"]
    band = characterise.search_band(deck, FREQUENCY, vcm)
    print("band = %d" % band)
    with ThreadPoolExecutor(len(STEPS)) as pool:
        runs = {name: pool.submit(step_run, deck, band, "supply_%s" % name, dvdd) for name, dvdd in STEPS.items()}
        results = {name: run.result() for name, run in runs.items()}
    held = True
    for name, dvdd in STEPS.items():
        figures = judge(*results[name], deck.vdd, dvdd)
        for key, value in figures.items():
            print("supply_%s_%s = %s" % (name, key, ("%.6g" % value) if isinstance(value, float) else value))
        held = held and figures["lock_held"] == 1 and figures["sticky_loss"] == 0
        print("supply step %+.0f mV at %s: lock flag %s, sticky loss bit %s" % (
            dvdd * 1e3, deck.corner, "held" if figures["lock_held"] else "FELL",
            "clear" if not figures["sticky_loss"] else "SET"))
    print("supply_steps_held = %d" % held)
    print("supply_steps_processor_seconds = %.1f" % sum(deck.processor.values()))
    print("supply_steps_seconds = %.1f" % (time.time() - started))
    return 0


if __name__ == "__main__":
    sys.exit(main())
