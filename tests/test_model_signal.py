import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import filt, noise, thd  # noqa: E402
from model.channel import output_impedance_open  # noqa: E402
from model.sim import BlockRunError, fill, raw, table  # noqa: E402

CASES = ROOT / "tests" / "cases"


# BLOCK RUN FILES

# Noise case in ngspice's ascii raw form: one row a frequency, then inoise, onoise and the
# per-device parts. The bias switch's nan parts are what ngspice writes for a negative power.
NOISE_NAMES = [
    "frequency", "inoise_spectrum", "onoise_spectrum",
    "onoise.m.xamp.xstage1.xna.msky130_fd_pr__nfet_g5v0d10v5",
    "onoise.m.xamp.xstage1.xna.msky130_fd_pr__nfet_g5v0d10v5.1overf",
    "onoise.m.xamp.xstage1.xna.msky130_fd_pr__nfet_g5v0d10v5.id",
    "onoise_r.xdac.xr.rbody", "onoise_r.xdac.xr.rbody_thermal",
    "onoise.m.xbias.xsw.msky130_fd_pr__nfet_g5v0d10v5",
    "onoise.m.xbias.xsw.msky130_fd_pr__nfet_g5v0d10v5.id",
    "onoise_r.rload",
]
NAN = float("nan")
NOISE_POINTS = [
    [2e1, 1.077220497391319e-07, 5.386102486956593e-08, 5e-08, 4e-08, 3e-08,
     2e-08, 2e-08, NAN, NAN, 1e-09],
    [2e2, 7.644632103639782e-08, 3.822316051819891e-08, 3.255764119219941e-08,
     1.264911064067352e-08, 3e-08, 2e-08, 2e-08, NAN, NAN, 1e-09],
    [2e3, 7.258126480022238e-08, 3.629063240011119e-08, 3.026549190084311e-08, 4e-09,
     3e-08, 2e-08, 2e-08, NAN, NAN, 1e-09],
]


def write_noise_raw(path, drop=0):
    """Write the noise case as an ngspice ascii raw file, less its last drop numbers."""
    numbers = []
    for k, point in enumerate(NOISE_POINTS):
        for j, value in enumerate(point):
            text = "-nan" if math.isnan(value) else f"{value:.15e}"
            numbers.append(f" {k}\t{text}" if j == 0 else f"\t{text}")
    lines = ["Title: model test case", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(NOISE_NAMES)}",
             f"No. Points: {len(NOISE_POINTS)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(NOISE_NAMES)]
    lines += ["Values:"] + numbers[:len(numbers) - drop]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def noise_raw(tmp_path):
    return write_noise_raw(tmp_path / "noise.raw")

def test_table_reads_scale_and_vectors():
    scale, (first, second) = table(CASES / "model_table.txt", 2)
    assert scale.tolist() == [1e4, 2e4, 3e4]
    assert first.tolist() == [0.5, 0.25, 0.125]
    assert second.tolist() == [-2.0, -1.0, -0.5]


@pytest.mark.parametrize("name", ["model_table_garbled.txt", "model_table_columns.txt",
                                  "model_table_scales.txt", "absent.txt"])
def test_table_refuses_bad_input(name):
    with pytest.raises(BlockRunError):
        table(CASES / name, 2)


def test_table_refuses_too_few_rows():
    with pytest.raises(BlockRunError):
        table(CASES / "model_table.txt", 2, least=4)


def test_raw_reads_vectors(noise_raw):
    vectors = raw(noise_raw)
    assert vectors["frequency"].tolist() == [20.0, 200.0, 2000.0]
    assert vectors["onoise_r.rload"][1] == pytest.approx(1e-9)
    assert np.all(np.isnan(vectors["onoise.m.xbias.xsw.msky130_fd_pr__nfet_g5v0d10v5.id"]))


@pytest.mark.parametrize("name", ["model_table.txt", "absent.raw"])
def test_raw_refuses_bad_input(name):
    with pytest.raises(BlockRunError):
        raw(CASES / name)


def test_raw_refuses_a_truncated_file(tmp_path):
    with pytest.raises(BlockRunError):
        raw(write_noise_raw(tmp_path / "truncated.raw", drop=4))


def test_fill_needs_every_slot_and_no_other():
    assert fill("ac @SWEEP@", SWEEP="lin 2 1 2") == "ac lin 2 1 2"
    with pytest.raises(ValueError):
        fill("ac @SWEEP@ @TABLE@", SWEEP="lin 2 1 2")
    with pytest.raises(ValueError):
        fill("ac @SWEEP@", SWEEP="lin 2 1 2", TABLE="t.txt")


# OUTPUT STAGE CURVE

def sweep(points=400, top=1.2, clip=1.0):
    """A follower sweep downward: out follows the input to +/- clip, then stays there."""
    target = np.linspace(top, -top, points)
    swing = np.clip(target, -clip, clip) + 1e-6 * np.abs(target) * (np.abs(target) > clip)
    drive = 2.0 - 0.01 * np.tanh(swing / 0.05) - 0.002 * swing
    return swing, drive, swing - target


@pytest.mark.parametrize("reverse", [False, True])
def test_held_stretch_stops_at_clipping_either_way(reverse):
    swing, drive, follow = sweep()
    if reverse:
        swing, drive, follow = swing[::-1], drive[::-1], follow[::-1]
    s, d = thd.held(swing, drive, follow)
    assert np.all(np.diff(s) > 0)
    assert s[0] == pytest.approx(-1.0, abs=0.03) and s[-1] == pytest.approx(1.0, abs=0.03)
    assert np.interp(0.5, s, d) == pytest.approx(2.0 - 0.01 * math.tanh(10) - 0.001, abs=1e-6)


def test_held_refuses_a_sweep_that_never_holds():
    swing, drive, follow = sweep()
    with pytest.raises(ValueError):
        thd.held(swing, drive, follow + 1.0)
    with pytest.raises(ValueError):
        thd.held(swing + 2.0, drive, follow)


def test_quiescence_reads_slope_and_sign():
    s = np.linspace(-0.1, 0.1, 201)
    d = 1.5 - s / (32 * 0.1)
    v0, gm = thd.quiescence(s, d)
    assert v0 == pytest.approx(1.5) and gm == pytest.approx(-0.1, rel=1e-6)


# LOOP AROUND THE CURVE

GM, LOOP, GAIN_IN = -0.1, 100.0, 101.0


def cubic(a, points=2001, reach=1.5):
    """A stage whose drive for an output s is V0 + (s + a s^3) / (gm RL)."""
    s = np.linspace(-reach, reach, points)
    return s, 1.0 + (s + a * s ** 3) / (GM * thd.RLOAD)


def plain_loop(harmonics=thd.BALANCE):
    """A frequency-flat loop: v1 = -k out + c vin around the stage, out across RL alone.

    With loop gain L = gm RL k: out = (gm RL c vin + RL r) / (1 + L), v1 = (c vin - k RL r) / (1 + L).
    """
    k = LOOP / (GM * thd.RLOAD)
    c = GAIN_IN / (GM * thd.RLOAD)
    flat = np.ones(harmonics, dtype=complex)
    return {
        "gain": flat * GM * thd.RLOAD * c / (1 + LOOP),
        "drive_gain": flat * c / (1 + LOOP),
        "zcl": flat * thd.RLOAD / (1 + LOOP),
        "drive_per_current": flat * -k * thd.RLOAD / (1 + LOOP),
    }, k, c


def exact_out(a, vin, points=4096):
    """The memoryless loop solved point by point: s (1 + L) + a s^3 = gm RL c vin."""
    _, k, c = plain_loop()
    phase = 2 * np.pi * np.arange(points) / points
    s = [brentq(lambda x: x * (1 + LOOP) + a * x ** 3 - GM * thd.RLOAD * c * v, -10, 10, xtol=1e-15)
         for v in vin * np.cos(phase)]
    return np.abs(thd.spectrum(np.array(s), thd.ORDERS))


@pytest.mark.parametrize("a", [0.2, -0.2, 2.0])
def test_balance_matches_the_exact_loop(a):
    swing, drive = cubic(a)
    responses, _, _ = plain_loop()
    vin = 1.0
    out = thd.balance(swing, drive, vin, responses)
    exact = exact_out(a, vin)
    assert abs(out[0]) == pytest.approx(exact[0], rel=1e-5)
    assert thd.thd_db(out) == pytest.approx(thd.thd_db(exact), abs=0.05)
    assert 20 * math.log10(abs(out[2]) / abs(out[0])) == pytest.approx(
        20 * math.log10(exact[2] / exact[0]), abs=0.05)


def test_balance_harmonic_moves_with_loop_gain():
    swing, drive = cubic(0.2)
    responses, _, _ = plain_loop()
    # A loop whose 1 + L is halved above the tone (L = 49.5) doubles the harmonic: 6 dB.
    weak = dict(responses)
    loop = np.full(thd.BALANCE, 49.5)
    loop[0] = LOOP
    weak["zcl"] = thd.RLOAD / (1 + loop) + 0j
    weak["drive_per_current"] = -loop / (GM * (1 + loop)) + 0j
    strong = thd.balance(swing, drive, 1.0, responses)
    soft = thd.balance(swing, drive, 1.0, weak)
    assert 20 * math.log10(abs(soft[2] / strong[2])) == pytest.approx(6.02, abs=0.05)


def test_first_order_is_the_cubic_term_over_one_plus_loop_gain():
    a, amplitude = 0.2, 1.0
    swing, drive = cubic(a)
    responses, _, _ = plain_loop()
    zol = np.full(thd.ORDERS, thd.RLOAD, dtype=complex)
    out = thd.first_order(swing, drive, amplitude, zol, np.full(thd.ORDERS, LOOP))
    expected = a * amplitude ** 3 / 4 / (1 + LOOP)
    assert abs(out[2]) == pytest.approx(expected, rel=1e-3)
    assert abs(out[1]) < 1e-9 and out[0] == amplitude


def test_balance_refuses_a_swing_past_the_curve():
    swing, drive = cubic(0.2, reach=0.8)
    responses, _, _ = plain_loop()
    with pytest.raises(ValueError):
        thd.balance(swing, drive, 1.0, responses)


def test_thd_db_known_and_doubled():
    assert thd.thd_db([1.0, 1e-4, 1e-3] + [0] * 7) == pytest.approx(10 * math.log10(1e-8 + 1e-6))
    assert thd.thd_db([1.0, 0, 2e-3] + [0] * 7) - thd.thd_db([1.0, 0, 1e-3] + [0] * 7) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(ValueError):
        thd.thd_db([0.0, 1e-3] + [0] * 8)
    with pytest.raises(ValueError):
        thd.thd_db([1.0, 1e-3])


def test_spectrum_and_waveform_are_inverse():
    phasors = np.array([1.0, 0.01j, -0.002 + 0.001j])
    wave = thd.waveform(phasors, 64)
    t = np.arange(64) / 64
    assert wave == pytest.approx(np.cos(2 * np.pi * t) - 0.01 * np.sin(4 * np.pi * t)
                                 + np.real((-0.002 + 0.001j) * np.exp(6j * np.pi * t)), abs=1e-12)
    assert thd.spectrum(wave, 3) == pytest.approx(phasors, abs=1e-12)


def test_open_loop_output_impedance_from_the_two_injections():
    # A source of 20 ohm driving 32 ohm, inside a loop a = 50: Tv = a + r, Ti = (1 + a) / r.
    zs, zl, a = 20.0, 32.0, 50.0
    r = zs / zl
    assert output_impedance_open(a + r, (1 + a) / r, zl) == pytest.approx(zs * zl / (zs + zl))


# PWM INPUT

def brute_force_pwm(vdd, depth, periods, order, steps=20000):
    """The PWM wave sampled finely and integrated numerically, for one harmonic."""
    t = (np.arange(periods * steps) + 0.5) / (periods * steps)
    n = np.floor(t * periods)
    width = (1 + depth * np.sin(2 * np.pi * n / periods)) / 2
    place = t * periods - n
    high = np.abs(place - 0.5) < width / 2
    wave = np.where(high, vdd / 2, -vdd / 2)
    return 2 * np.mean(wave * np.exp(-2j * np.pi * order * t))


def test_pwm_fundamental_is_depth_times_half_supply():
    line = filt.pwm_lines(3.3, 0.6, 384, [1])[0]
    # A sine tone gives a phasor of -j A, delayed by the half period from each sample to
    # its pulse's centre; a swapped edge or sign turns it round.
    assert abs(line) == pytest.approx(0.6 * 3.3 / 2, rel=1e-4)
    assert np.angle(line) == pytest.approx(-np.pi / 2 - np.pi / 384, abs=1e-4)


@pytest.mark.parametrize("order", [1, 2, 3, 5])
def test_pwm_lines_match_the_wave_integrated(order):
    # Four carrier periods a tone period, so that uniform sampling distorts plainly.
    exact = filt.pwm_lines(3.0, 0.8, 4, [order])[0]
    assert abs(exact) > 1e-2
    assert exact == pytest.approx(brute_force_pwm(3.0, 0.8, 4, order), abs=1e-4)


def test_pwm_uniform_sampling_distortion_falls_with_carrier():
    coarse = filt.pwm_lines(3.3, 0.6, 24, range(1, 6))
    fine = filt.pwm_lines(3.3, 0.6, 384, range(1, 6))
    assert filt.thdn_db(fine, 0.0) < filt.thdn_db(coarse, 0.0) - 20
    assert np.all(np.abs(filt.pwm_lines(3.3, 0.0, 16, range(1, 8))) < 1e-12)


def test_thdn_adds_noise_as_rms():
    lines = [math.sqrt(2), 0.0, 0.0]
    assert filt.thdn_db(lines, 1e-3) == pytest.approx(-60.0, abs=1e-9)
    assert filt.thdn_db(lines, 2e-3) == pytest.approx(-60.0 + 6.02, abs=0.01)
    assert filt.thdn_db([math.sqrt(2), 1e-3 * math.sqrt(2)], 1e-3) == pytest.approx(-60.0 + 3.01, abs=0.01)
    with pytest.raises(ValueError):
        filt.thdn_db(lines, -1e-3)
    with pytest.raises(ValueError):
        filt.thdn_db([0.0, 1.0], 0.0)


def test_attenuation_relative_to_dc():
    assert filt.attenuation_db(-1e-3 + 0j, -1.0 + 0j) == pytest.approx(-60.0)
    assert filt.attenuation_db(0.5j, 0.25) == pytest.approx(6.02, abs=0.01)


# NOISE

GRID = np.logspace(np.log10(20), np.log10(20e3), 61)


def test_band_rms_white_and_flicker():
    white = np.full(GRID.size, 1e-16)
    assert noise.band_rms(GRID, white) == pytest.approx(math.sqrt(1e-16 * (20e3 - 20)), rel=5e-3)
    flicker = 1e-14 / GRID
    assert noise.band_rms(GRID, flicker) == pytest.approx(math.sqrt(1e-14 * math.log(1000)), rel=1e-9)
    assert noise.band_rms(GRID, 4 * white) == pytest.approx(2 * noise.band_rms(GRID, white))


def test_band_rms_refuses_bad_input():
    with pytest.raises(ValueError):
        noise.band_rms(GRID[:40], np.full(40, 1e-16))
    with pytest.raises(ValueError):
        noise.band_rms(GRID, np.full(GRID.size, -1e-16))
    with pytest.raises(ValueError):
        noise.band_rms(GRID[::-1], np.full(GRID.size, 1e-16))


def test_group_powers_split_by_instance(noise_raw):
    frequency, total, gain, parts, dropped = noise.group_powers(raw(noise_raw))
    assert frequency.tolist() == [20.0, 200.0, 2000.0]
    assert gain == pytest.approx(np.full(3, 0.25))
    assert parts["opamp"] == pytest.approx(np.array([4e-8, 4e-8 / math.sqrt(10), 4e-9]) ** 2 + 9e-16)
    assert parts["dac"] == pytest.approx(np.full(3, 4e-16))
    assert parts["bias"] == pytest.approx(np.zeros(3))
    assert dropped == 1


def test_group_powers_refuse_parts_that_do_not_add_up(noise_raw):
    vectors = raw(noise_raw)
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.5
    with pytest.raises(ValueError):
        noise.group_powers(vectors)
    vectors = raw(noise_raw)
    del vectors["inoise_spectrum"]
    with pytest.raises(ValueError):
        noise.group_powers(vectors)
    with pytest.raises(ValueError):
        noise.group_powers(raw(noise_raw), groups={"opamp": "xamp.", "comparator": "xcmp."})


def test_noise_reaches_out_through_the_noise_gain():
    feedback = np.array([0.5, 0.25 + 0.1j])
    loop = np.array([1e6, 1.0])
    power = noise.to_output(feedback, loop)
    assert power[0] == pytest.approx(4.0, rel=1e-5)
    assert power[1] == pytest.approx(abs(0.5 / (0.25 + 0.1j)) ** 2)
