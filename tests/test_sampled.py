# ============================================================================
# test_sampled.py  Sampled closed loop from the one-period map
# ============================================================================

from dataclasses import replace

import numpy as np
import pytest

from model.loop_model import (LoopParameters, TanhCurve, bandwidth_mhz,
                              peaking_db, sampled_bandwidth_mhz, sampled_gain,
                              sampled_peaking_db)

LOOP = LoopParameters(N=16, Icp=26e-6, A0=2000, Rout=2e6, vref=0.35,
                      curve=TanhCurve(4.0e9, 1.2e9, 0.38, 0.2))


def test_sampled_gain_is_one_at_low_frequency():
    assert sampled_gain(LOOP, [1e3])[0] == pytest.approx(1.0, abs=1e-4)


def test_slow_loop_matches_the_continuous_loop():
    # at 1.7 MHz against a 250 MHz reference the sampling barely shows
    slow = replace(LOOP, Icp=3e-6)
    assert sampled_bandwidth_mhz(slow) == pytest.approx(bandwidth_mhz(slow), rel=5e-3)
    assert sampled_peaking_db(slow) == pytest.approx(peaking_db(slow), abs=0.05)


def test_bandwidth_rises_with_pump_current():
    low = sampled_bandwidth_mhz(replace(LOOP, Icp=13e-6))
    high = sampled_bandwidth_mhz(LOOP)
    assert 1.5 < high / low < 2.5


@pytest.mark.parametrize("f_hz", [[-1.0], [126e6], [np.nan]])
def test_frequency_outside_the_band_fails(f_hz):
    with pytest.raises(ValueError):
        sampled_gain(LOOP, f_hz)
