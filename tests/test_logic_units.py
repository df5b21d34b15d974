# ============================================================================
# test_logic_units.py  Dividers and reset test of the calibration logic
# ============================================================================

import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model.logic import ROOT, RTL, LogicError, reset_mode


def icarus(tmp_path, sources, name):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = tmp_path / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True)
    return image


# ----------------------------------------------------------------------------
# Rounding divider
# ----------------------------------------------------------------------------

QUOTIENT = 14


def rounded(a, b):
    """round(a / b) half up, or None where the 14-bit quotient overflows."""
    if b == 0:
        return None
    q = (2 * a + b) // (2 * b)
    return q if q < 2 ** QUOTIENT else None


def run_divider(tmp_path, vectors):
    (tmp_path / "vectors.txt").write_text("".join(f"{a} {b}\n" for a, b in vectors))
    image = icarus(tmp_path, [ROOT / "tb" / "kbs_cal_trim_tb.sv",
                              ROOT / "rtl" / "kbs_cal_trim.sv"], "divide")
    run = subprocess.run(["vvp", "-n", str(image), f"+vectors={tmp_path / 'vectors.txt'}"],
                         capture_output=True, text=True, check=True)
    results = {}
    latency = set()
    for line in run.stdout.splitlines():
        match = re.match(r"divide (\d+) (\d+) = (\d+) overflow (\d) in (\d+)", line)
        if match:
            a, b, q, overflow, cycles = map(int, match.groups())
            results[(a, b)] = (q, overflow)
            latency.add(cycles)
    # the search waits for done, so its timing is part of the result
    assert latency == {QUOTIENT + 2}, latency
    return results


def test_divider_known_answers(tmp_path):
    # 7 / 2 = 3.5 goes up, 9 / 4 = 2.25 goes down, 4160 / 160 = 26
    known = {(7, 2): 4, (5, 2): 3, (9, 4): 2, (10, 4): 3, (0, 5): 0,
             (4160, 160): 26, (4159, 160): 26, (4079, 160): 25,
             (32765, 2): 16383}
    results = run_divider(tmp_path, list(known))
    assert len(results) == len(known)
    for pair, q in known.items():
        assert results[pair] == (q, 0), pair


def test_divider_overflow_gives_all_ones(tmp_path):
    # 32767 / 2 = 16383.5 rounds to 16384, one past 14 bits
    vectors = [(32767, 2), (2 ** 23 - 1, 1), (5, 0)]
    results = run_divider(tmp_path, vectors)
    for pair in vectors:
        assert results[pair] == (2 ** QUOTIENT - 1, 1), pair


def test_divider_matches_the_rounding_rule(tmp_path):
    generator = random.Random(7)
    vectors = [(generator.randrange(0, 2 ** 23), generator.randrange(1, 2 ** 17))
               for _ in range(120)]
    vectors += [(generator.randrange(0, 2 ** 16), generator.randrange(1, 600))
                for _ in range(80)]
    results = run_divider(tmp_path, vectors)
    assert len(results) == len(set(vectors))
    for (a, b), (q, overflow) in results.items():
        expected = rounded(a, b)
        if expected is None:
            assert (q, overflow) == (2 ** QUOTIENT - 1, 1), (a, b)
        else:
            assert (q, overflow) == (expected, 0), (a, b)


def test_divider_without_vectors_fails(tmp_path):
    image = icarus(tmp_path, [ROOT / "tb" / "kbs_cal_trim_tb.sv",
                              ROOT / "rtl" / "kbs_cal_trim.sv"], "divide")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert "no +vectors given" in run.stdout + run.stderr


# ----------------------------------------------------------------------------
# Drift ratio divider
# ----------------------------------------------------------------------------

def run_ratio(tmp_path, vectors):
    (tmp_path / "vectors.txt").write_text("".join(f"{m} {c}\n" for m, c in vectors))
    image = icarus(tmp_path, [ROOT / "tb" / "kbs_cal_ratio_tb.sv",
                              ROOT / "rtl" / "kbs_cal_ratio.sv"], "ratio")
    run = subprocess.run(["vvp", "-n", str(image), f"+vectors={tmp_path / 'vectors.txt'}"],
                         capture_output=True, text=True, check=True)
    results = {}
    for line in run.stdout.splitlines():
        match = re.match(r"ratio (\d+) (\d+) = (\d+) in (\d+)", line)
        if match:
            m, c, ratio, cycles = map(int, match.groups())
            results[(m, c)] = (ratio, cycles)
    return results


def test_ratio_divider_gives_the_floor_of_m_over_c(tmp_path):
    generator = random.Random(11)
    vectors = [(2270, 2270), (2232, 2270), (2340, 2270), (4539, 2270), (1135, 2270),
               (0, 1), (1, 1), (32767, 16384), (16383, 16383), (1, 16383)]
    for _ in range(150):
        c = generator.randrange(1, 16384)
        vectors.append((generator.randrange(0, min(2 * c, 32768)), c))
        vectors.append((min(2 * c - 1, max(0, c + generator.randrange(-c // 16, c // 16 + 1))), c))
    results = run_ratio(tmp_path, vectors)
    assert len(results) == len(set(vectors))
    for (m, c), (ratio, cycles) in results.items():
        assert ratio == (m << 12) // c, (m, c)
        assert cycles == 14, (m, c)


def test_ratio_known_answers(tmp_path):
    # 2232 / 2270 is the 2% slow case's confirm against band 1, below 1.0;
    # a swapped M and C would read 4165
    results = run_ratio(tmp_path, [(2232, 2270), (2270, 2232), (3000, 2000)])
    assert results[(2232, 2270)][0] == 4027
    assert results[(2270, 2232)][0] == 4165
    assert results[(3000, 2000)][0] == 6144


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def test_reset_test_passes_the_logic(tmp_path, capsys):
    reset_mode(tmp_path)
    assert capsys.readouterr().out.strip() == "unknown_outputs = 0"


def test_reset_test_catches_a_flop_without_reset(tmp_path, capsys, monkeypatch):
    # Deliberate test bug: the lock output of the detector loses its reset.
    source = (ROOT / "rtl" / "kbs_cal_lock_detector.sv").read_text()
    patched = source.replace("      lock         <= 1'b0;\n      unlock_event <= 1'b0;\n    end else begin",
                             "      unlock_event <= 1'b0;\n    end else begin", 1)
    assert patched != source
    copy = tmp_path / "rtl"
    copy.mkdir()
    for path in RTL:
        (copy / path.name).write_text(path.read_text())
    (copy / "kbs_cal_lock_detector.sv").write_text(
        "// Deliberate test bug: lock is left out of the reset.\n" + patched)
    monkeypatch.setattr("model.logic.RTL", sorted(copy.glob("kbs_cal*.sv")))
    reset_mode(tmp_path)
    count = int(capsys.readouterr().out.strip().split("=")[1])
    assert count >= 1


def test_reset_test_without_its_line_fails(tmp_path, monkeypatch):
    bench = tmp_path / "tb"
    bench.mkdir()
    text = (ROOT / "tb" / "kbs_cal_reset_tb.sv").read_text()
    (bench / "kbs_cal_reset_tb.sv").write_text(
        text.replace('$display("unknown_outputs = %0d", unknown_outputs);', ""))
    monkeypatch.setattr("model.logic.ROOT", tmp_path)
    with pytest.raises(LogicError):
        reset_mode(tmp_path)


# ----------------------------------------------------------------------------
# Codes of a corner
# ----------------------------------------------------------------------------

def test_corner_codes_of_the_fitted_tt_file(tmp_path):
    from model.logic import corner_codes
    codes = corner_codes(ROOT / "tests" / "cases" / "pll_fit_tt.txt", tmp_path)
    assert (codes["band_n16"], codes["trim_n16"]) == (2, 23)
    assert 1.0 < codes["lock_time_us"] < 3.0


def test_corner_without_a_band_fails(tmp_path):
    # every band at half frequency: no band reaches 3.5 GHz
    from model import pll_params
    from model.loop_model import TanhCurve
    from model.logic import corner_codes
    curves, settings = pll_params.read(ROOT / "tests" / "cases" / "pll_fit_tt.txt")
    slow = {band: TanhCurve(c.f0 / 2, c.df / 2, c.v0, c.vs) for band, c in curves.items()}
    pll_params.write(tmp_path / "slow.txt", slow, **settings)
    with pytest.raises(LogicError):
        corner_codes(tmp_path / "slow.txt", tmp_path)
