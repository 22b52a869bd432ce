import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import sim, trim  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP_MV = 0.4


def linear_levels(crossing, step=STEP_MV):
    """Settled out - com at every code for a true zero crossing at a fractional code."""
    return ((np.arange(trim.CODES) - crossing) * step)[None, :]


def loaded(crossing, cmp_offset=0.0, left=(0.0, 0.0)):
    """Loaded code with no noise; left is the share of a step still to come at the two strobes."""
    settle = trim.settling([trim.settle_s(), trim.settle_s() + trim.SETTLE_CYCLES * trim.cycle_s()],
                           list(left))
    code, _ = trim.calibrate(linear_levels(crossing), np.array([cmp_offset]), 0.0, settle,
                             np.random.default_rng(1))
    return int(code[0])


def search_a(crossing, cmp_offset=0.0):
    trials = []

    def clear(code, position):
        trials.append(int(code))
        return (code - crossing) * STEP_MV + cmp_offset > 0
    return int(trim.truncating_search(clear)), trials


# SEARCH AND MEAN

def test_search_sets_trial_bits_as_the_logic_does():
    code, trials = search_a(81.3)
    assert trials == [64, 96, 80, 88, 84, 82, 81]
    assert code == 81


@pytest.mark.parametrize("crossing, cmp_offset, code_a", [(81.3, 0.0, 81), (81.3, 1.2, 78), (81.02, 0.0, 81),
                                                         (81.98, 0.0, 81), (0.3, 0.0, 0), (126.7, 0.0, 126)])
def test_search_truncates(crossing, cmp_offset, code_a):
    assert search_a(crossing, cmp_offset)[0] == code_a


@pytest.mark.parametrize("crossing, cmp_offset, code", [
    (81.3, 0.0, 81),     # plain
    (81.3, 1.2, 81),     # searches give 78 and 84, the offset cancels
    (81.95, 0.0, 81),    # both truncate to 81: one step of rounding is left
    (81.02, 0.0, 81),    # fraction near 0
    (81.98, 0.0, 81),    # fraction near 1
    (81.9, 0.2, 82),     # 81 and 82 round up
    (127.5, 0.0, 127),   # at the top end
    (164.0, 0.0, 127),   # past the top end: the top code, never a wrap to 0
    (127.3, -0.4, 127),  # A clipped at 127, B at 126
    (-0.5, 0.0, 0),      # at the bottom end
    (-40.0, 0.0, 0),     # past the bottom end
    (0.9, 0.4, 1),       # A 0 clipped, B 1: rounds up to 1
])
def test_loaded_code(crossing, cmp_offset, code):
    assert loaded(crossing, cmp_offset) == code


def test_rounded_mean_stays_in_range():
    assert trim.rounded_mean(127, 127) == 127
    assert trim.rounded_mean(127, 126) == 127
    assert trim.rounded_mean(0, 0) == 0
    assert trim.rounded_mean(0, 1) == 1
    assert trim.rounded_mean(78, 84) == 81


def test_search_b_inverts_the_sense():
    # With the offset +1.2 mV (3 codes) search A stops 3 codes low; B must stop 3 codes high.
    levels = linear_levels(81.3)
    settle = trim.settling([110e-6, 230e-6], [0.0, 0.0])
    code, _ = trim.calibrate(levels, np.array([1.2]), 0.0, settle, np.random.default_rng(1))
    assert code[0] == 81
    code, _ = trim.calibrate(levels, np.array([-1.2]), 0.0, settle, np.random.default_rng(1))
    assert code[0] == 81


# STROBES AND SETTLING

def test_strobe_schedule_follows_the_logic():
    (strobes_a, changes_a), (strobes_b, changes_b) = trim.strobe_schedule()
    assert np.allclose(strobes_a * 1e6, [0, 120, 240, 360, 480, 600, 720])
    assert np.allclose((strobes_a - changes_a)[1:] * 1e6, 110)
    assert changes_b[0] * 1e6 == pytest.approx(730)
    assert strobes_b[0] * 1e6 == pytest.approx(960)
    assert np.allclose((strobes_b - changes_b)[1:] * 1e6, 110)


def test_settling_error_enters_the_decision():
    # Crossing at 90.4: code 96 reads +2.24 mV once settled. If half of the 12.8 mV step
    # from 64 is still to come at the strobe, it reads -4.16 mV and the bit is kept; every
    # later trial then reads high, so both searches end at 96.
    assert loaded(90.4) == 90
    assert loaded(90.4, left=(-0.5, 0.0)) == 96
    assert loaded(90.4, left=(-0.01, 0.0)) == 90


def test_settling_left_is_zero_after_the_sampled_delays():
    left = trim.settling([110e-6, 230e-6], [0.3, 0.1])
    assert left(110e-6) == pytest.approx(0.3)
    assert left(230e-6) == pytest.approx(0.1)
    assert left(350e-6) == 0.0


# TRANSFER

def staircase(bump_mv=0.1, step=STEP_MV):
    levels = step * np.arange(trim.CODES)
    levels[64] += bump_mv
    return levels


def test_inl_dnl_of_a_known_staircase():
    inl, dnl, step = trim.inl_dnl(staircase())
    assert step == pytest.approx(0.4)
    assert inl[64] == pytest.approx(0.25)
    assert dnl[63] == pytest.approx(0.25) and dnl[64] == pytest.approx(-0.25)
    assert trim.worst(np.delete(inl, 64)) == pytest.approx(0, abs=1e-12)
    assert trim.worst(np.delete(dnl, [63, 64])) == pytest.approx(0, abs=1e-12)


def test_inl_dnl_in_steps_do_not_scale():
    inl, dnl, step = trim.inl_dnl(2 * staircase())
    assert step == pytest.approx(0.8)
    assert inl[64] == pytest.approx(0.25) and dnl[63] == pytest.approx(0.25)


def test_inl_dnl_keep_their_sign():
    inl, dnl, _ = trim.inl_dnl(staircase(bump_mv=-0.1))
    assert inl[64] == pytest.approx(-0.25)
    assert dnl[63] == pytest.approx(-0.25) and dnl[64] == pytest.approx(0.25)


def test_falling_transfer_fails():
    with pytest.raises(ValueError):
        trim.inl_dnl(-staircase())


def test_transfer_scales_by_noise_gain_from_code_64():
    currents = np.linspace(-3, 3, 17)
    follower = 0.5 * currents
    dac = np.linspace(-2, 2, trim.CODES)
    one = trim.transfer(currents, follower, dac, 1.0)
    two = trim.transfer(currents, follower, dac, 2.0)
    assert one[trim.MID_CODE] == 0
    assert two == pytest.approx(2 * one)
    assert one[-1] - one[0] == pytest.approx(0.5 * 4)


def test_transfer_outside_the_gain_sweep_fails():
    with pytest.raises(ValueError):
        trim.transfer(np.linspace(-1, 1, 17), np.linspace(-1, 1, 17), np.linspace(-2, 2, trim.CODES), 2.0)


@pytest.mark.parametrize("values", [[0.3, -0.7], [-0.7, 0.3], [0.7, -0.3], [-0.3, 0.7]])
def test_worst_picks_the_largest_magnitude(values):
    assert trim.worst(values) == pytest.approx(0.7)


# BLOCK RUN FIGURES AND TABLES

STEP_FIGURES = ["offset_mv", "settled_mv", "first_high_mv", "first_low_mv", "second_high_mv", "second_low_mv"]


def test_good_log_gives_figures():
    figures = sim.read_figures((CASES / "trim_step_good.log").read_text(), STEP_FIGURES, "case")
    assert figures["settled_mv"] == pytest.approx(14.8177)
    assert figures["second_high_mv"] == 0


@pytest.mark.parametrize("case", ["trim_step_missing.log", "trim_step_garbled.log", "trim_step_nan.log",
                                  "trim_step_error.log"])
def test_bad_log_fails(case):
    with pytest.raises(sim.BlockRunError):
        sim.read_figures((CASES / case).read_text(), STEP_FIGURES, case)


def fake_corner(tmp_path, monkeypatch, log_case):
    """signoff's environment and an ngspice that prints a stored log."""
    for key, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": CASES / "header_with_seed.spice",
                       "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_CORNER": "tt",
                       "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(key, str(value))
    monkeypatch.delenv("SIGNOFF_ARMS", raising=False)
    text = (CASES / log_case).read_text()

    def fake_run(args, cwd, stdout, stderr, timeout):
        stdout.write(text)
        return subprocess.CompletedProcess(args, 0)
    monkeypatch.setattr(sim.subprocess, "run", fake_run)


def test_step_run_reads_its_figures(tmp_path, monkeypatch):
    fake_corner(tmp_path, monkeypatch, "trim_step_good.log")
    figures, delays, left = trim.step_run()
    assert figures["ibias_dac_ua"] == pytest.approx(9.91112)
    assert delays[0] == pytest.approx(110e-6)
    # The low deviation is the larger: -0.011 mV of a 14.76 mV step.
    assert left[0] == pytest.approx(-0.011 / 14.759108)
    assert left[1] == 0


@pytest.mark.parametrize("case", ["trim_step_missing.log", "trim_step_garbled.log", "trim_step_nan.log"])
def test_step_run_with_a_bad_figure_fails(tmp_path, monkeypatch, case):
    fake_corner(tmp_path, monkeypatch, case)
    with pytest.raises(sim.BlockRunError):
        trim.step_run()


@pytest.mark.parametrize("high, low, far", [(0.011, -0.002, 0.011), (0.002, -0.011, -0.011), (0, 0, 0)])
def test_farthest_keeps_sign(high, low, far):
    assert trim.farthest(high, low) == far


def test_good_table():
    codes, values = trim.table(CASES / "trim_dac_good.txt", 2, trim.CODES)
    assert np.array_equal(codes, np.arange(trim.CODES))
    assert values.shape == (trim.CODES, 2)


@pytest.mark.parametrize("case", ["trim_dac_garbled.txt", "trim_dac_truncated.txt", "no_such_table.txt"])
def test_bad_table_fails(case):
    with pytest.raises(sim.BlockRunError):
        trim.table(CASES / case, 2, trim.CODES)


def test_mismatch_header_sets_switch_and_seed():
    text = sim.mismatch_header((CASES / "header_with_seed.spice").read_text(), 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1" not in text


def test_mismatch_header_keeps_other_options_on_the_seed_line():
    text = sim.mismatch_header((CASES / "header_with_seed_and_options.spice").read_text(), 7)
    assert ".option seed=7 rshunt=1e12 itl2=1000" in text
    assert "seed=1 " not in text


def test_header_without_seed_cannot_give_draws():
    with pytest.raises(sim.BlockRunError):
        sim.mismatch_header((CASES / "header_without_seed.spice").read_text(), 7)


# CENTRING THE RESIDUAL

def residuals(levels, cmp_offsets):
    """Residual of each row of settled levels after calibration, with no noise and no ring."""
    settle = trim.settling([110e-6, 230e-6], [0.0, 0.0])
    code, _ = trim.calibrate(levels, cmp_offsets, 0.0, settle, np.random.default_rng(1))
    return levels[np.arange(len(levels)), code]


# Crossings spread evenly over eight whole codes about mid-scale, off the grid of whole and
# quarter codes so that no strobe reads exactly zero.
CROSSINGS = 60 + (np.arange(8000) + 1 / 3) / 1000


def test_searches_without_comparator_offset_stop_below_the_crossing():
    # Both searches keep a code only if its level reads at or below zero, so with no
    # comparator offset the loaded code is one that read at or below zero: the residual
    # lies in (-1, 0] step, half a step low on average.
    levels = (np.arange(trim.CODES)[None, :] - CROSSINGS[:, None]) * STEP_MV
    r = residuals(levels, np.zeros(len(CROSSINGS))) / STEP_MV
    assert r.max() <= 0 and r.min() > -1
    assert r.mean() == pytest.approx(-0.5, abs=1e-3)


def test_searches_stop_below_the_crossing_whatever_the_dac():
    # The same holds for a DAC with DNL: the loaded code read at or below zero, and the
    # residual is never more negative than the local step.
    rng = np.random.default_rng(3)
    ramp = np.concatenate([[0.0], np.cumsum(STEP_MV * (1 + 0.6 * rng.uniform(-1, 1, trim.CODES - 1)))])
    levels = ramp[None, :] - ramp[70] - STEP_MV * (CROSSINGS[:, None] - 70) * 0.97
    r = residuals(levels, np.zeros(len(CROSSINGS)))
    codes = np.argmax(levels > 0, axis=1)
    local = levels[np.arange(len(levels)), codes] - levels[np.arange(len(levels)), codes - 1]
    assert r.max() <= 0 and np.all(r > -local)


@pytest.mark.parametrize("pedestal_steps", [0.25, 0.5, -0.5])
@pytest.mark.parametrize("cmp_offset", [0.0, 0.3, -0.7])
def test_constant_pedestal_does_not_centre_the_residual(pedestal_steps, cmp_offset):
    # A pedestal present at every code and at every strobe is one more channel offset: the
    # searches see it and stop below the moved crossing. Over crossings spread evenly over
    # whole codes, the residuals are the same set with and without it.
    levels = (np.arange(trim.CODES)[None, :] - CROSSINGS[:, None]) * STEP_MV
    offsets = np.full(len(CROSSINGS), cmp_offset)
    plain = np.sort(residuals(levels, offsets))
    moved = np.sort(residuals(levels + pedestal_steps * STEP_MV, offsets))
    assert moved == pytest.approx(plain, abs=1e-9)


def test_mean_of_searches_is_a_quarter_step_low_over_comparator_offsets():
    # With comparator offsets spread over several steps, odd sums of A and B round up: the
    # residual lies in (-1, 0.5] step and is a quarter of a step low on average.
    rng = np.random.default_rng(7)
    crossings = 64 + rng.uniform(-8, 8, 20000)
    levels = (np.arange(trim.CODES)[None, :] - crossings[:, None]) * STEP_MV
    r = residuals(levels, STEP_MV * 4 * rng.standard_normal(20000)) / STEP_MV
    assert r.max() <= 0.5 and r.min() > -1
    assert r.mean() == pytest.approx(-0.25, abs=0.01)
