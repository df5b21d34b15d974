# ============================================================================
# test_step_start.py  Model step from a measured start, operating-point reader
# ============================================================================

from dataclasses import replace

import numpy as np
import pytest

from model.loop_model import (LoopParameters, TanhCurve, step_response,
                              step_response_from)
from model.spice import SimulationError, node_voltages

CURVE = TanhCurve(4.0e9, 1.2e9, 0.38, 0.2)
LOOP = LoopParameters(N=16, Icp=24e-6, A0=2000, Rout=756e3, vref=0.35,
                      curve=CURVE)


# ----------------------------------------------------------------------------
# Step from a measured start
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error_hz", [4e6, -4e6])
def test_open_loop_drift_follows_frequency_error(error_hz):
    # with no pump current the divider edge moves by N/(N fref + df) - T a cycle
    open_loop = replace(LOOP, Icp=1e-15)
    errors = step_response_from(open_loop, 10.0, error_hz, 6)
    drift = (16 / (16 * 250e6 + error_hz) - 4e-9) * 1e12
    assert errors[0] == pytest.approx(10.0, abs=1e-6)
    assert np.diff(errors) == pytest.approx(np.full(5, drift), rel=1e-3)


def test_measured_start_without_error_is_the_plain_step():
    plain = step_response(LOOP, 50.0, 20)
    start = step_response_from(LOOP, plain[0], 0.0, 20)
    assert start == pytest.approx(plain, abs=0.2)


def test_frequency_error_moves_the_trajectory():
    # a fast oscillator pulls the divider edge ahead, so the error falls faster
    slow = step_response_from(LOOP, 50.0, -4e6, 10)
    fast = step_response_from(LOOP, 50.0, +4e6, 10)
    assert fast[5] < slow[5] - 10


@pytest.mark.parametrize("first, error", [(np.nan, 0.0), (50.0, np.inf)])
def test_unreadable_start_fails(first, error):
    with pytest.raises(ValueError):
        step_response_from(LOOP, first, error, 5)


# ----------------------------------------------------------------------------
# Operating point reader
# ----------------------------------------------------------------------------

def test_node_voltages_keeps_subcircuit_nodes_and_drops_branches():
    text = "\n".join([
        "vctrl = 3.8000000000e-01",
        "xlf.mid = 3.8000000000e-01",
        "XCP.dump = -1.5e-02",
        "vdd#branch = -1.8e-03",
        "Note: Simulation executed from .control section",
    ])
    found = node_voltages(text)
    assert found == {"vctrl": 0.38, "xlf.mid": 0.38, "xcp.dump": -0.015}


def test_node_voltages_of_an_empty_log_fails():
    with pytest.raises(SimulationError):
        node_voltages("Note: no operating point\n")
