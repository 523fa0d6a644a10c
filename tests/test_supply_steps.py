# ---------------------------------------------------------------------------
# test_supply_steps.py    Figures of the supply-step loop runs
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from gemlin import supply_steps
from gemlin.ngspice import SimulationError

VDD  = 1.2
STEP = 600e-9


def waves(fall_at=None, dvdd=-20e-3, end=1200e-9, late=30e-12):
    """A loop run on a 10 ps grid: tap4 late by late from the step on, locked falling at fall_at."""
    t = np.arange(0, end, 10e-12)
    phase = (t % 2e-9) < 1e-9
    shifted = np.where(t >= STEP, ((t - late) % 2e-9) < 1e-9, phase)
    locked = np.where(t > 450e-9, VDD, 0.0)
    if fall_at is not None:
        locked = np.where(t >= fall_at, 0.0, locked)
    return dict(time=t, rref=np.where(phase, VDD, 0.0), tap4=np.where(shifted, VDD, 0.0),
                vdd=VDD + dvdd * np.clip((t - STEP) / 10e-9, 0, 1), near=np.full(t.shape, VDD),
                preset=np.zeros(t.shape), ctrl_locked=locked, vctrl_p=np.full(t.shape, 0.4),
                vctrl_n=np.full(t.shape, 0.4))


LOG = """cosim 450.000 ns: en=1 preset=0 start=1 band=8 locked=1
cosim 600.000 ns: supply step
host status 92.025 ns: locked=0 lost=0
host status 466.025 ns: locked=1 lost=0
"""


def test_status_lines():
    assert supply_steps.status_lines(LOG) == [(pytest.approx(92.025e-9), "0", "0"),
                                              (pytest.approx(466.025e-9), "1", "0")]


def test_lock_held_and_loss_clear():
    figures = supply_steps.judge(waves(), LOG, VDD, -20e-3)
    assert figures["lock_held"] == 1 and figures["sticky_loss"] == 0
    assert figures["vdd_moved_mv"] == pytest.approx(-20, abs=0.1)
    assert figures["tap4_moved_ps"] == pytest.approx(30, abs=6)


def test_lock_that_falls_after_the_step():
    log = LOG + "host status 900.025 ns: locked=0 lost=1\n"
    figures = supply_steps.judge(waves(fall_at=880e-9), log, VDD, -20e-3)
    assert figures["lock_held"] == 0 and figures["sticky_loss"] == 1


def test_run_too_short_after_the_step():
    with pytest.raises(SimulationError):
        supply_steps.judge(waves(end=800e-9), LOG, VDD, -20e-3)


def test_no_status_or_no_step():
    with pytest.raises(SimulationError):
        supply_steps.judge(waves(), "cosim 600.000 ns: supply step\n", VDD, -20e-3)
    with pytest.raises(SimulationError):
        supply_steps.judge(waves(), LOG.replace("supply step", "nothing"), VDD, -20e-3)


def test_supply_that_did_not_move():
    with pytest.raises(SimulationError):
        supply_steps.judge(waves(dvdd=0.0), LOG, VDD, -20e-3)
