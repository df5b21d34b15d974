# ============================================================================
# test_mismatch.py  Known-answer tests of the phase-spacing measurements
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from model import mismatch as mm
from model.spice import SimulationError

CASES  = Path(__file__).resolve().parent / "cases" / "mismatch"
VDD    = 0.7
PERIOD = 250e-12
STEP   = PERIOD / 8
EDGE   = 10e-12
GRID   = np.arange(0, 1.2e-9, 0.1e-12)


def clock(rise, fall, t=GRID, rise_time=EDGE, fall_time=EDGE, period=PERIOD):
    """Trapezoidal clock whose mid-supply crossings fall at rise + n period
    and fall + n period."""
    points = []
    for n in range(-1, int(t[-1] / period) + 2):
        r, f = rise + n * period, fall + n * period
        points += [(r - rise_time / 2, 0), (r + rise_time / 2, VDD),
                   (f - fall_time / 2, VDD), (f + fall_time / 2, 0)]
    points.sort()
    times, values = zip(*points)
    return np.interp(t, times, values)


def phases(rise_ps=None, fall_ps=None, delay=0.0, invert=False):
    """Eight clocks k steps apart, each edge moved by its own offset in ps."""
    rise_ps = np.zeros(8) if rise_ps is None else np.asarray(rise_ps, float)
    fall_ps = np.zeros(8) if fall_ps is None else np.asarray(fall_ps, float)
    waves = []
    for k in range(8):
        rise = 100e-12 + delay + k * STEP + rise_ps[k] * 1e-12
        fall = rise - rise_ps[k] * 1e-12 + PERIOD / 2 + fall_ps[k] * 1e-12
        if invert:
            rise, fall = fall, rise
        waves.append(clock(rise, fall))
    return waves


def late(phase, ps):
    offsets = np.zeros(8)
    offsets[phase] = ps
    return offsets


# ----------------------------------------------------------------------------
# Edges and pair errors
# ----------------------------------------------------------------------------

def test_pair_errors_known_answer():
    waves = phases(rise_ps=[0, 2, 0, 0, -1, 0, 0, 0])
    edges = mm.phase_edges(GRID, waves, VDD / 2, "rise", 0.3e-9)
    errors, period = mm.pair_errors_ps(edges)
    assert period == pytest.approx(PERIOD, abs=1e-15)
    assert errors == pytest.approx([2, -2, 0, -1, 1, 0, 0, 0], abs=1e-3)
    assert errors.sum() == pytest.approx(0, abs=1e-9)


def test_late_phase_seven_moves_the_wrapping_pair():
    edges = mm.phase_edges(GRID, phases(rise_ps=late(7, 3)), VDD / 2, "rise", 0.3e-9)
    errors, _ = mm.pair_errors_ps(edges)
    assert errors == pytest.approx([0, 0, 0, 0, 0, 0, 3, -3], abs=1e-3)


def test_rising_and_falling_edges_kept_apart():
    waves = phases(rise_ps=late(1, 2), fall_ps=late(5, -3))
    rise, _ = mm.pair_errors_ps(mm.phase_edges(GRID, waves, VDD / 2, "rise", 0.3e-9))
    fall, _ = mm.pair_errors_ps(mm.phase_edges(GRID, waves, VDD / 2, "fall", 0.3e-9))
    assert rise == pytest.approx([2, -2, 0, 0, 0, 0, 0, 0], abs=1e-3)
    assert fall == pytest.approx([0, 0, 0, 0, -3, 3, 0, 0], abs=1e-3)


def test_edges_start_after_the_window():
    edges = mm.phase_edges(GRID, phases(), VDD / 2, "rise", 0.36e-9)
    assert edges[0] == pytest.approx(100e-12 + 2 * PERIOD, abs=1e-15)
    assert np.diff(edges) == pytest.approx(np.full(8, STEP), abs=1e-15)


def test_phase_past_its_neighbour_fails():
    edges = mm.phase_edges(GRID, phases(rise_ps=late(3, 40)), VDD / 2, "rise", 0.3e-9)
    with pytest.raises(ValueError, match="order"):
        mm.pair_errors_ps(edges)


def test_missing_phase_fails():
    waves = phases()
    waves[4] = np.zeros_like(GRID)
    with pytest.raises(ValueError):
        mm.phase_edges(GRID, waves, VDD / 2, "rise", 0.3e-9)


def test_record_too_short_fails():
    with pytest.raises(ValueError, match="no rise edge"):
        mm.phase_edges(GRID, phases(), VDD / 2, "rise", 1.1e-9)


@pytest.mark.parametrize("count", [7, 9])
def test_wrong_phase_count_fails(count):
    waves = (phases() * 2)[:count]
    with pytest.raises(ValueError, match="phase waveforms"):
        mm.phase_edges(GRID, waves, VDD / 2, "rise", 0.3e-9)


def test_nan_in_a_waveform_fails():
    waves = phases()
    waves[2] = waves[2].copy()
    waves[2][5000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        mm.phase_edges(GRID, waves, VDD / 2, "rise", 0.3e-9)


@pytest.mark.parametrize("edges", [np.arange(8.0), np.r_[np.arange(8.0), np.nan]])
def test_garbled_edge_list_fails(edges):
    with pytest.raises(ValueError):
        mm.pair_errors_ps(edges * STEP)


# ----------------------------------------------------------------------------
# One cycle followed through ring, phase buffers and taps
# ----------------------------------------------------------------------------

def path_wave():
    """Ring outputs, inverted phase buffers 16 ps later, taps 32 ps later.

    Ring phase 2 falls 1.5 ps late (a rising tap edge), buffer 3 adds 2 ps to
    its rising edge, and the lane 3 tap of phase 6 adds -1 ps to its falling
    edge.
    """
    wave = {"time": GRID}
    ring = phases(fall_ps=late(2, 1.5))
    buffer = phases(rise_ps=late(2, 1.5) + late(3, 2), delay=PERIOD / 2 + 16e-12)
    for k in range(8):
        wave[f"v({mm.RING_NODES[k]})"] = ring[k]
        wave[f"v({mm.BUFFER_NODES[k]})"] = buffer[k]
    lane0 = phases(rise_ps=late(2, 1.5) + late(3, 2), delay=PERIOD / 2 + 48e-12)
    lane3 = phases(rise_ps=late(2, 1.5) + late(3, 2), fall_ps=late(6, -1),
                   delay=PERIOD / 2 + 48e-12)
    for k in range(8):
        wave[f"v({mm.LANE_NODES[0][k]})"] = lane0[k]
        wave[f"v({mm.LANE_NODES[3][k]})"] = lane3[k]
    return wave


def test_spacing_follows_the_path():
    result = mm.spacing(path_wave(), VDD / 2, 0.3e-9)
    rise, fall = mm.SENSES.index("rise"), mm.SENSES.index("fall")
    ring_late = [0, 1.5, -1.5, 0, 0, 0, 0, 0]
    assert result.ring[rise] == pytest.approx(ring_late, abs=1e-3)
    assert result.ring[fall] == pytest.approx(np.zeros(8), abs=1e-3)
    assert result.buffer[rise] - result.ring[rise] == pytest.approx(
        [0, 0, 2, -2, 0, 0, 0, 0], abs=1e-3)
    assert result.lanes[0] == pytest.approx(result.buffer, abs=1e-3)
    lane3 = mm.LANES.index(3)
    assert result.lanes[lane3, fall] - result.buffer[fall] == pytest.approx(
        [0, 0, 0, 0, 0, -1, 1, 0], abs=1e-3)
    assert result.frequency_hz == pytest.approx(1 / PERIOD, rel=1e-9)


def test_shares_of_the_path():
    base = path_wave()
    results = [mm.spacing(base, VDD / 2, 0.3e-9)]
    shifted = dict(base)
    shifted[f"v({mm.LANE_NODES[0][4]})"] = phases(
        rise_ps=late(2, 1.5) + late(3, 2) + late(4, 2), fall_ps=late(4, 2),
        delay=PERIOD / 2 + 48e-12)[4]
    results.append(mm.spacing(shifted, VDD / 2, 0.3e-9))
    sigma = mm.shares(results)
    assert sigma["ring"] == pytest.approx(0, abs=1e-3)
    assert sigma["buffer"] == pytest.approx(0, abs=1e-3)

    # pairs 3 and 4 of lane 0 move by 2 ps in both senses between the two
    # seeds: a sigma of sqrt(2) each over 2 of 32 pair errors
    expected = np.sqrt(2 * 2 * np.sqrt(2) ** 2 / 32)
    assert sigma["spine"] == pytest.approx(expected, rel=1e-3)
    assert sigma["pair"] == pytest.approx(expected, rel=1e-3)


def averaged(errors, weights):
    """Pair errors [..., sense, pair] mixed with neighbours: weights[0] on the
    pair itself, weights[1] on the pair before and weights[2] on the one after."""
    errors = np.asarray(errors, float)
    return (weights[0] * errors + weights[1] * np.roll(errors, 1, axis=-1)
            + weights[2] * np.roll(errors, -1, axis=-1))


def random_path(seeds=30, weights=(1.0, 0.0, 0.0), spine=0.5, seed=7):
    """Ring, buffer and lane pair errors of a linear path with averaging at
    the taps, each source a zero-sum set of pair errors."""
    generator = np.random.default_rng(seed)

    def pairs(*shape, sigma=1.0):
        edges = generator.normal(0, sigma, shape + (8,))
        return np.roll(edges, -1, axis=-1) - edges

    ring = pairs(seeds, 2, sigma=3.0)
    buffer = ring + pairs(seeds, 2)
    lanes = averaged(buffer[:, None] + pairs(seeds, 2, 2, sigma=spine), weights)
    return ring, buffer, lanes


def test_circulate_known_answer():
    errors = np.zeros((2, 8))
    errors[0, 3], errors[1, 7] = 2.0, -1.0
    kernel = np.zeros((2, 8))
    kernel[:, 0], kernel[:, 1], kernel[:, 7] = 0.5, 0.25, 0.125
    carried = mm.circulate(kernel, errors)
    assert carried[0] == pytest.approx([0, 0, 0.25, 1.0, 0.5, 0, 0, 0])
    assert carried[1] == pytest.approx([-0.25, 0, 0, 0, 0, 0, -0.125, -0.5])


def test_kernel_recovers_the_averaging():
    weights = (0.5, 0.3, 0.2)
    ring, buffer, lanes = random_path(weights=weights)
    kernel = mm.averaging_kernel(lanes, buffer)
    # pair errors sum to zero, so the kernel is fixed up to a constant
    centred = kernel - kernel.mean(axis=1, keepdims=True)
    expected = np.zeros(8)
    expected[0], expected[1], expected[7] = weights
    expected -= expected.mean()
    assert centred[0] == pytest.approx(expected, abs=0.03)
    assert centred[1] == pytest.approx(expected, abs=0.03)


def test_kernel_tells_the_direction_of_the_mixing():
    _, buffer, lanes = random_path(weights=(0.6, 0.4, 0.0))
    forward = mm.averaging_kernel(lanes, buffer)
    _, buffer, lanes = random_path(weights=(0.6, 0.0, 0.4))
    backward = mm.averaging_kernel(lanes, buffer)
    assert forward[0, 1] - forward[0, 7] == pytest.approx(0.4, abs=0.03)
    assert backward[0, 7] - backward[0, 1] == pytest.approx(0.4, abs=0.03)


def test_shares_without_averaging():
    ring, buffer, lanes = random_path(spine=0.5)
    results = [mm.Spacing(r, b, l, 4e9) for r, b, l in zip(ring, buffer, lanes)]
    sigma = mm.shares(results)
    assert sigma["averaging"] == pytest.approx(1.0, abs=0.02)
    assert sigma["ring_at_taps"] == pytest.approx(sigma["ring"], rel=0.02)
    assert sigma["spine"] == pytest.approx(pooled_lane_sigma(lanes - buffer[:, None]),
                                           rel=0.05)


def test_shares_with_averaging():
    # a kernel of 0.5, 0.25, 0.25 passes sqrt(0.125) of the pair errors of
    # independent edges
    ring, buffer, lanes = random_path(weights=(0.5, 0.25, 0.25), spine=0.5)
    results = [mm.Spacing(r, b, l, 4e9) for r, b, l in zip(ring, buffer, lanes)]
    sigma = mm.shares(results)
    assert sigma["averaging"] == pytest.approx(np.sqrt(0.125), rel=0.1)
    assert sigma["ring_at_taps"] < 0.7 * sigma["ring"]
    spine_alone = averaged(lanes - averaged(buffer[:, None], (0.5, 0.25, 0.25)),
                           (1, 0, 0))
    assert sigma["spine"] == pytest.approx(pooled_lane_sigma(spine_alone), rel=0.05)
    # lanes less the plain buffer errors would charge the averaged-out ring
    # error to the spine
    assert pooled_lane_sigma(lanes - buffer[:, None]) > 3 * sigma["spine"]


def pooled_lane_sigma(errors):
    return mm.pooled_sigma(np.asarray(errors))


@pytest.mark.parametrize("lanes_shape, buffer_shape", [
    ((30, 2, 2, 8), (30, 2, 7)),
    ((30, 2, 2, 8), (29, 2, 8)),
    ((30, 2, 8), (30, 2, 8)),
    ((1, 2, 2, 8), (1, 2, 8)),
])
def test_kernel_garbled_shapes(lanes_shape, buffer_shape):
    with pytest.raises(ValueError):
        mm.averaging_kernel(np.zeros(lanes_shape), np.zeros(buffer_shape))


def test_kernel_nan_fails():
    ring, buffer, lanes = random_path()
    lanes[3, 1, 0, 5] = np.nan
    with pytest.raises(ValueError):
        mm.averaging_kernel(lanes, buffer)


def test_circulate_garbled():
    with pytest.raises(ValueError):
        mm.circulate(np.zeros((2, 7)), np.zeros((2, 8)))
    with pytest.raises(ValueError):
        mm.circulate(np.zeros((2, 8)), np.zeros((3, 8)))


# ----------------------------------------------------------------------------
# Worst, sigma and shares
# ----------------------------------------------------------------------------

def test_worst_error_either_order():
    first = np.array([[2.0, -4.5], [4.4, 1.0]])
    assert mm.worst_error(first) == (4.5, (0, 1))
    assert mm.worst_error(first[::-1]) == (4.5, (1, 1))
    assert mm.worst_error(-first.T) == (4.5, (1, 0))


@pytest.mark.parametrize("errors", [[], [1.0, np.nan]])
def test_worst_error_garbled(errors):
    with pytest.raises(ValueError):
        mm.worst_error(errors)


def test_pooled_sigma_known_answer():
    errors = np.array([[1.0, 3.0], [-1.0, -3.0]])
    assert mm.pooled_sigma(errors) == pytest.approx(np.sqrt(10))

    # an error common to every seed is systematic, not sigma
    assert mm.pooled_sigma(errors + [5.0, -7.0]) == pytest.approx(np.sqrt(10))


@pytest.mark.parametrize("errors", [[[1.0, 2.0]], [[1.0, np.nan], [2.0, 3.0]]])
def test_pooled_sigma_garbled(errors):
    with pytest.raises(ValueError):
        mm.pooled_sigma(errors)


def test_share_from_one_chain():
    # a chain that delays phase 1 by 1 ps: pairs 0 and 1 move by +1 and -1
    shifts = [[[1, -1, 0, 0, 0, 0, 0, 0]] * 2]
    assert mm.share_from_shifts(shifts, 8) == pytest.approx(np.sqrt(2))
    assert mm.share_from_shifts(shifts, 4) == pytest.approx(1.0)


def test_share_agrees_with_pooled_sigma():
    rng = np.random.default_rng(7)
    delays = rng.normal(0, 1.0, (4000, 8))
    errors = np.roll(delays, -1, axis=1) - delays
    assert mm.pooled_sigma(errors) == pytest.approx(np.sqrt(2), rel=0.03)
    one = np.zeros((1, 1, 8))
    one[0, 0, [7, 0]] = [1, -1]
    assert mm.share_from_shifts(one, 8) == pytest.approx(np.sqrt(2))


@pytest.mark.parametrize("shifts, copies", [
    (np.zeros((1, 2, 7)), 8), (np.zeros((0, 2, 8)), 8), (np.zeros((1, 2, 8)), 0),
    (np.full((1, 2, 8), np.nan), 8)])
def test_share_garbled(shifts, copies):
    with pytest.raises(ValueError):
        mm.share_from_shifts(shifts, copies)


def test_input_slopes_known_answer():
    wave = clock(300e-12, 420e-12, rise_time=10e-12, fall_time=20e-12)
    slopes = mm.input_slopes(GRID, wave, VDD / 2, VDD, 0.2e-9)
    assert slopes["rise"] == pytest.approx(70.0, rel=1e-3)
    assert slopes["fall"] == pytest.approx(35.0, rel=1e-3)


def test_input_slopes_flat_fails():
    with pytest.raises(ValueError):
        mm.input_slopes(GRID, np.full(GRID.size, VDD), VDD / 2, VDD, 0.2e-9)


# ----------------------------------------------------------------------------
# Flattened names, offsets and run logs
# ----------------------------------------------------------------------------

def library():
    return mm.subcircuits((CASES / "cells.sp").read_text())


def test_flattened_names():
    names = mm.offset_devices((CASES / "deck.sp").read_text(), library())
    assert names == sorted([
        "n.xring.xc1.xa.nmp", "n.xring.xc1.xa.nmn", "n.xring.xc1.xb.nmp",
        "n.xring.xc1.xb.nmn", "n.xring.nsw", "n.xspine.xa.nmp", "n.xspine.xa.nmn",
        "n.xspine.xb.nmp", "n.xspine.xb.nmn", "n.xpi07.nmp", "n.xpi07.nmn"])


def test_unknown_subcircuit_fails():
    text = (CASES / "deck.sp").read_text().replace("pair", "pairs")
    with pytest.raises(ValueError, match="unknown subcircuit"):
        mm.offset_devices(text, library())


def test_other_model_fails():
    text = (CASES / "cells.sp").read_text().replace("nmos_lvt nfin=4", "nmos_slvt nfin=4")
    with pytest.raises(ValueError, match="n.xring.nsw"):
        mm.offset_devices((CASES / "deck.sp").read_text(), mm.subcircuits(text))


def test_unclosed_subcircuit_fails():
    text = (CASES / "cells.sp").read_text().replace(".ends pair", "")
    with pytest.raises(ValueError, match="no .ends"):
        mm.subcircuits(text)


def test_seed_offsets():
    names = [f"n.x{k}" for k in range(4000)]
    first = mm.seed_offsets(names, 101)
    assert first == mm.seed_offsets(names, 101)
    values = np.array(list(first.values()))
    assert np.std(values) == pytest.approx(0.02, rel=0.05)
    assert abs(np.mean(values)) < 0.002
    other = np.array(list(mm.seed_offsets(names, 102).values()))
    assert abs(np.corrcoef(values, other)[0, 1]) < 0.1


def plan(**offsets):
    return mm.Plan(vdd=VDD, offsets={"n.xring.xst1.nmna": 0.0123456789,
                                     "n.xspine.xrep_w0a.nmp1": -0.0201234,
                                     **offsets})


def test_read_log():
    servo, scan, band, vctrl, window, delay, planned = mm.read_log(
        (CASES / "run.log").read_text(), plan())
    assert scan == [(0, 5.32457e9), (1, 4.43553e9), (2, 3.78419e9)]
    assert servo[-1] == (0.381846, 3.99813e9)
    assert len(servo) == 3
    assert (band, vctrl, window) == (2, 0.381846, 2.54934e-9)
    assert (delay, planned) == (4.47e-11, 3.16934e-9)


def test_read_log_offset_not_applied():
    with pytest.raises(SimulationError, match="holds delvtrand"):
        mm.read_log((CASES / "run.log").read_text(),
                    plan(**{"n.xring.xst1.nmna": -0.0123456789}))


def test_read_log_offset_not_read_back():
    with pytest.raises(SimulationError, match="not read back"):
        mm.read_log((CASES / "run.log").read_text(), plan(**{"n.xpi00.nmp": 0.01}))


@pytest.mark.parametrize("old, new, message", [
    ("\nend_s = 3.16934E-09", "\nend_s = 2.1E-09", "stopped"),
    ("window_s = 2.54934E-09\n", "", "window_s"),
    ("servo 0", "serve 0", None),
])
def test_read_log_garbled(old, new, message):
    text = (CASES / "run.log").read_text()
    if message is None:
        text = "\n".join(line for line in text.splitlines() if not line.startswith("servo"))
    else:
        text = text.replace(old, new)
    with pytest.raises(SimulationError, match=message or "no reading"):
        mm.read_log(text, plan())


def test_kvco_from_servo():
    servo = [(0.35, 3.7842e9), (0.393161, 4.07667e9), (0.381846, 3.99813e9)]
    assert mm.kvco_from_servo(servo) == pytest.approx(
        (4.07667e9 - 3.7842e9) / (0.393161 - 0.35))
    assert mm.kvco_from_servo(servo[:1]) == mm.KVCO_GUESS


def test_control_applies_and_reads_back_every_offset():
    text = mm.control(plan())
    for name, value in plan().offsets.items():
        assert f"alter {name} delvtrand = {value:.7e}" in text
        assert f"@{name}[delvtrand]" in text
    assert "uic" in text and "wrdata wave.txt" in text


# ----------------------------------------------------------------------------
# Fin-scaled study
# ----------------------------------------------------------------------------

def test_device_fins_follow_the_flattened_names():
    text = (CASES / "deck.sp").read_text()
    fins = mm.device_fins(text, library())
    assert sorted(fins) == mm.offset_devices(text, library())
    assert fins["n.xring.nsw"] == 4
    assert fins["n.xpi07.nmp"] == 2


def test_fin_scaled_offsets_shrink_by_the_root_of_the_fins():
    names = ["n.xa", "n.xb", "n.xc"]
    plain = mm.seed_offsets(names, 101)
    scaled = mm.seed_offsets(names, 101, {"n.xa": 1, "n.xb": 4, "n.xc": 16})
    assert scaled["n.xa"] == pytest.approx(plain["n.xa"])
    assert scaled["n.xb"] == pytest.approx(plain["n.xb"] / 2)
    assert scaled["n.xc"] == pytest.approx(plain["n.xc"] / 4)


def test_fin_count_missing_or_garbled_fails():
    for bad in ("nmos_lvt l=21n", "nmos_lvt nfin=2.5 l=21n", "nmos_lvt nfin=0 l=21n"):
        text = (CASES / "cells.sp").read_text().replace("nmos_lvt nfin=4 l=21n", bad)
        with pytest.raises(ValueError):
            mm.device_fins((CASES / "deck.sp").read_text(), mm.subcircuits(text))


# ----------------------------------------------------------------------------
# Duty cycle, slope and levels of the whole chain
# ----------------------------------------------------------------------------

def test_duty_cycle_known_answer():
    wave = clock(100e-12, 200e-12, rise_time=10e-12, fall_time=20e-12)
    duties = mm.duty_cycles(GRID, wave, VDD / 2, 0.2e-9)
    assert duties.size == 3
    assert duties == pytest.approx(np.full(3, 40.0), abs=1e-3)

    # the complement is high for the other 60%
    inverted = mm.duty_cycles(GRID, VDD - wave, VDD / 2, 0.2e-9)
    assert inverted == pytest.approx(np.full(inverted.size, 60.0), abs=1e-3)
    assert inverted.size == 2


def test_duty_cycle_glitch_fails():
    wave = clock(100e-12, 200e-12)
    wave[(GRID > 0.63e-9) & (GRID < 0.64e-9)] = 0.0
    with pytest.raises(ValueError, match="cycle"):
        mm.duty_cycles(GRID, wave, VDD / 2, 0.2e-9)


@pytest.mark.parametrize("after", [0.9e-9, 1.5e-9])
def test_duty_cycle_without_a_whole_cycle_fails(after):
    with pytest.raises(ValueError):
        mm.duty_cycles(GRID, clock(100e-12, 200e-12), VDD / 2, after)


def test_duty_cycle_garbled_fails():
    wave = clock(100e-12, 200e-12)
    wave[4000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        mm.duty_cycles(GRID, wave, VDD / 2, 0.2e-9)
    with pytest.raises(ValueError):
        mm.duty_cycles(GRID, np.full(GRID.size, VDD), VDD / 2, 0.2e-9)


def test_edge_slopes_known_answer():
    wave = clock(300e-12, 420e-12, rise_time=10e-12, fall_time=20e-12)
    slopes = mm.edge_slopes(GRID, wave, 0.4 * VDD, 0.6 * VDD, 0.2e-9)
    assert slopes["rise"] == pytest.approx(np.full(slopes["rise"].size, 70.0), rel=1e-3)
    assert slopes["fall"] == pytest.approx(np.full(slopes["fall"].size, 35.0), rel=1e-3)
    assert slopes["rise"].size == 4 and slopes["fall"].size == 4


def test_edge_slopes_edge_turning_back_fails():
    wave = clock(300e-12, 420e-12, rise_time=10e-12, fall_time=20e-12)
    turn = (GRID > 0.5505e-9) & (GRID < 0.5515e-9)
    wave[turn] = 0.3 * VDD
    with pytest.raises(ValueError, match="turns back"):
        mm.edge_slopes(GRID, wave, 0.4 * VDD, 0.6 * VDD, 0.2e-9)


@pytest.mark.parametrize("low, high", [(0.6 * VDD, 0.4 * VDD), (0.5, 0.5), (np.nan, 0.5)])
def test_edge_slopes_empty_band_fails(low, high):
    with pytest.raises(ValueError, match="empty"):
        mm.edge_slopes(GRID, clock(300e-12, 420e-12), low, high, 0.2e-9)


def test_edge_slopes_flat_fails():
    with pytest.raises(ValueError):
        mm.edge_slopes(GRID, np.full(GRID.size, VDD / 2 + 0.01), 0.4 * VDD, 0.6 * VDD, 0.2e-9)


def test_levels_known_answer():
    low, high, mean = mm.levels(GRID, clock(100e-12, 200e-12), VDD / 2, 0.2e-9)
    assert (low, high) == (pytest.approx(0.0), pytest.approx(VDD))
    assert mean == pytest.approx(0.4 * VDD, rel=1e-3)


def test_extreme_either_order():
    values = {"l0p1": [50.2, 48.1], "l3p6": [47.9, 51.0], "l0p4": [53.4]}
    assert mm.extreme(values) == (47.9, "l3p6")
    assert mm.extreme(dict(reversed(values.items()))) == (47.9, "l3p6")
    assert mm.extreme(values, largest=True) == (53.4, "l0p4")
    assert mm.extreme(dict(reversed(values.items())), largest=True) == (53.4, "l0p4")


@pytest.mark.parametrize("values", [{}, {"a": []}, {"a": [1.0], "b": [np.nan]}])
def test_extreme_garbled_fails(values):
    with pytest.raises(ValueError):
        mm.extreme(values)


def chain_wave(duty=None, rise_time=None):
    """Every probe of the chain run: eight phases at each level, the lane taps
    with their own duty cycle (%) and rise time (s) where given, and 1 mA
    drawn from the spine supply."""
    duty = duty or {}
    rise_time = rise_time or {}
    wave = {"time": GRID}
    for k in range(8):
        start = 100e-12 + k * STEP
        for node in [mm.RING_NODES[k], mm.BUFFER_NODES[k]] + [
                group[k + 8 * side] for group in mm.SEGMENT_NODES.values()
                for side in (0, 1)]:
            wave[f"v({node})"] = clock(start, start + PERIOD / 2)
    for node in [n for lane in mm.LANES for n in mm.LANE_NODES[lane]] + ["l1p0", "l2p0"]:
        start = 100e-12 + int(node[-1]) * STEP
        wave[f"v({node})"] = clock(start, start + duty.get(node, 50.0) / 100 * PERIOD,
                                   rise_time=rise_time.get(node, EDGE))
    wave[mm.SPINE_SUPPLY] = np.full(GRID.size, -1e-3)
    for name in mm.probes():
        wave.setdefault(name, clock(100e-12, 100e-12 + PERIOD / 2))
    return wave


def test_chain_figures_pick_the_worst_tap():
    wave = chain_wave(duty={"l3p5": 45.0, "l0p2": 55.0}, rise_time={"l0p6": 20e-12})
    found = mm.chain_figures(wave, VDD, 0.2e-9)
    assert found["tap_duty_min_pct"] == (pytest.approx(45.0, abs=1e-3), "l3p5")
    assert found["tap_duty_max_pct"] == (pytest.approx(55.0, abs=1e-3), "l0p2")
    assert found["tap_slope_rise_min_mv_per_ps"] == (pytest.approx(35.0, rel=1e-3), "l0p6")
    assert found["tap_slope_fall_min_mv_per_ps"][0] == pytest.approx(70.0, rel=1e-3)
    assert found["tap_slope_min_mv_per_ps"] == (pytest.approx(35.0, rel=1e-3), "l0p6 rise")
    assert found["ring_duty_min_pct"][0] == pytest.approx(50.0, abs=1e-3)
    assert found["tap_mean_min_mv"] == (pytest.approx(-0.05 * VDD * 1e3, rel=1e-2), "l3p5")
    assert found["tap_swing_min_mv"][0] == pytest.approx(VDD * 1e3)
    assert found["spine_power_mw"][0] == pytest.approx(VDD, rel=1e-9)


def test_node_duties_known_answer():
    wave = {"time": GRID, "v(l0p1)": clock(100e-12, 200e-12),
            "v(l3p4)": clock(100e-12, 250e-12)}
    duties = mm.node_duties(wave, ["l0p1", "l3p4"], VDD / 2, 0.2e-9)
    assert duties["l0p1"] == pytest.approx(40.0, abs=1e-3)
    assert duties["l3p4"] == pytest.approx(60.0, abs=1e-3)

    # the complement of a 40% clock reads 60%, not 40%
    wave["v(l0p1)"] = VDD - wave["v(l0p1)"]
    assert mm.node_duties(wave, ["l0p1"], VDD / 2, 0.2e-9)["l0p1"] == pytest.approx(
        60.0, abs=1e-3)


def test_node_duties_missing_or_garbled_record_fails():
    wave = {"time": GRID, "v(l0p1)": clock(100e-12, 200e-12)}
    with pytest.raises(ValueError, match="no v\\(l3p4\\)"):
        mm.node_duties(wave, ["l0p1", "l3p4"], VDD / 2, 0.2e-9)
    wave["v(l0p1)"][4000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        mm.node_duties(wave, ["l0p1"], VDD / 2, 0.2e-9)
    wave["v(l0p1)"] = clock(100e-12, 200e-12)
    with pytest.raises(ValueError, match="no whole cycle"):
        mm.node_duties(wave, ["l0p1"], VDD / 2, 1.0e-9)
    wave["v(l0p1)"] = np.full(GRID.size, VDD)
    with pytest.raises(ValueError, match="crossing"):
        mm.node_duties(wave, ["l0p1"], VDD / 2, 0.2e-9)
    with pytest.raises(ValueError):
        mm.node_duties({"time": GRID[:10], "v(l0p1)": clock(100e-12, 200e-12)},
                       ["l0p1"], VDD / 2, 0.2e-9)


def test_duty_spread_either_order():
    duties = {(101, "l0p1"): 50.0, (102, "l3p6"): 44.0, (103, "l0p4"): 55.0,
              (104, "l3p0"): 51.0}
    expected_sigma = np.std([50.0, 44.0, 55.0, 51.0], ddof=1)
    for order in (duties, dict(reversed(duties.items()))):
        spread = mm.duty_spread(order)
        assert spread["min"] == (44.0, (102, "l3p6"))
        assert spread["max"] == (55.0, (103, "l0p4"))
        assert spread["sigma"] == pytest.approx(expected_sigma, rel=1e-12)
        assert spread["outside"] == 2


def test_duty_spread_band_edges():
    duties = {"a": 47.0, "b": 53.0, "c": 46.99, "d": 53.01}
    assert mm.duty_spread(duties)["outside"] == 2
    assert mm.duty_spread(duties, band=(48.0, 52.0))["outside"] == 4


@pytest.mark.parametrize("duties", [{}, {"a": 50.0}, {"a": 50.0, "b": np.nan},
                                    {"a": 50.0, "b": np.inf}, {"a": 50.0, "b": 0.0},
                                    {"a": 50.0, "b": 100.0}])
def test_duty_spread_garbled_fails(duties):
    with pytest.raises(ValueError):
        mm.duty_spread(duties)


def test_duty_groups_are_recorded():
    recorded = set(mm.probes())
    for nodes in mm.DUTY_GROUPS.values():
        assert {f"v({node})" for node in nodes} <= recorded
    assert len(mm.DUTY_GROUPS["tap"]) == len(mm.LANES) * mm.PHASES


def test_chain_figures_missing_node_fails():
    wave = chain_wave()
    del wave["v(l3p7)"]
    with pytest.raises(KeyError):
        mm.chain_figures(wave, VDD, 0.2e-9)


# ----------------------------------------------------------------------------
# End of each run
# ----------------------------------------------------------------------------

def test_record_end_known_answer():
    assert mm.record_end(1e-9, 250e-12, 60e-12) == pytest.approx(
        1e-9 + (2 + mm.RECORD_MARGIN) * 250e-12 + 60e-12, abs=1e-18)
    # a longer ring-to-tap delay moves the end by as much
    assert (mm.record_end(1e-9, 250e-12, 160e-12) - mm.record_end(1e-9, 250e-12, 60e-12)
            == pytest.approx(100e-12, abs=1e-18))
    assert mm.record_end(1e-9, 250e-12, 60e-12, cycles=6) == pytest.approx(
        mm.record_end(1e-9, 250e-12, 60e-12) + 4 * 250e-12, abs=1e-18)


@pytest.mark.parametrize("window, period, delay, cycles", [
    (1e-9, 250e-12, -1e-12, 2), (1e-9, 0.0, 50e-12, 2), (1e-9, 250e-12, 500e-12, 2),
    (np.nan, 250e-12, 50e-12, 2), (1e-9, 250e-12, 50e-12, 1), (1e-9, 250e-12, 50e-12, 2.5)])
def test_record_end_garbled_fails(window, period, delay, cycles):
    with pytest.raises(ValueError):
        mm.record_end(window, period, delay, cycles)


def test_read_log_record_short_of_the_delay_fails():
    # RB5: seed 110 at ss with doubled wire ended before lane 3's phase 0
    text = (CASES / "run.log").read_text().replace("delay_s = 4.47000E-11",
                                                   "delay_s = 4.60000E-11")
    with pytest.raises(SimulationError, match="short of"):
        mm.read_log(text, plan())
    text = (CASES / "run.log").read_text().replace("delay_s = 4.47000E-11\n", "")
    with pytest.raises(SimulationError, match="delay_s"):
        mm.read_log(text, plan())


def test_control_ends_from_the_measured_delay():
    text = mm.control(plan())
    assert f"let tend = window + {2 + mm.RECORD_MARGIN}*pest + delay" in text
    for path in mm.DELAY_HOPS.values():
        for node, sense in path:
            assert f"let wave = v({node})" in text
    chain = mm.control(mm.Plan(vdd=VDD, cycles=mm.RECORD_CYCLES + mm.CHAIN_CYCLES))
    assert f"{mm.RECORD_CYCLES + mm.CHAIN_CYCLES + mm.RECORD_MARGIN}*pest + delay" in chain
