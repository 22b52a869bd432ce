import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import margins  # noqa: E402

CASES = ROOT / "tests" / "cases"


def poles(frequency, gain, *corners):
    """Loop gain, dB and continuous phase, of gain / ((1 + s/p1)(1 + s/p2)...)."""
    s = 2j * np.pi * frequency
    loop = gain / np.prod([1 + s / (2 * np.pi * corner) for corner in corners], axis=0)
    return 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def write(path, frequency, *loops):
    lines = []
    for i, f in enumerate(frequency):
        fields = []
        for gain_db, phase_deg in loops:
            fields += [f"{f:.10e}", f"{gain_db[i]:.10e}", f"{f:.10e}", f"{phase_deg[i]:.10e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")
    return path


FREQUENCY = np.logspace(2, 9, 281)


def exact_two_pole_margin(gain, p1, p2):
    """Phase margin of gain / ((1 + s/p1)(1 + s/p2)) from its crossing, solved in closed form."""
    a, b = 1 / p1 ** 2 + 1 / p2 ** 2, 1 / (p1 * p2) ** 2
    x = (-a + math.sqrt(a * a + 4 * b * (gain ** 2 - 1))) / (2 * b)
    crossing = math.sqrt(x)
    return crossing, 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2))


@pytest.mark.parametrize("p2", [2e6, 8e6])
def test_two_pole_margin_known(tmp_path, p2):
    gain_db, phase_deg = poles(FREQUENCY, 1e4, 1e3, p2)
    loops = margins.read_loops(write(tmp_path / "loop.txt", FREQUENCY, (gain_db, phase_deg)), ["a"])
    found = margins.phase_margins(*loops["a"])
    crossing, margin = exact_two_pole_margin(1e4, 1e3, p2)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(crossing, rel=0.02)
    assert found[0][1] == pytest.approx(margin, abs=0.3)


def test_second_pole_four_times_closer_halves_the_margin_roughly():
    wide = margins.phase_margins(FREQUENCY, *poles(FREQUENCY, 1e4, 1e3, 40e6))[0][1]
    close = margins.phase_margins(FREQUENCY, *poles(FREQUENCY, 1e4, 1e3, 10e6))[0][1]
    assert wide == pytest.approx(exact_two_pole_margin(1e4, 1e3, 40e6)[1], abs=0.3)
    assert close == pytest.approx(exact_two_pole_margin(1e4, 1e3, 10e6)[1], abs=0.3)
    assert wide - close > 15


def test_gain_margin_of_three_equal_poles():
    # Three poles at 1 MHz reach -180 deg at sqrt(3) MHz, where the gain is 1/8 of DC.
    gain_db, phase_deg = poles(FREQUENCY, 4.0, 1e6, 1e6, 1e6)
    found = margins.gain_margins(FREQUENCY, gain_db, phase_deg)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(math.sqrt(3) * 1e6, rel=0.01)
    assert found[0][1] == pytest.approx(-20 * math.log10(4.0 / 8.0), abs=0.05)


def test_unstable_loop_reads_negative():
    # Three poles at 1 MHz with a DC gain of 16: past -180 deg before the gain falls to 1.
    gain_db, phase_deg = poles(FREQUENCY, 16.0, 1e6, 1e6, 1e6)
    assert margins.phase_margins(FREQUENCY, gain_db, phase_deg)[0][1] < 0
    assert margins.gain_margins(FREQUENCY, gain_db, phase_deg)[0][1] == pytest.approx(-20 * math.log10(2.0), abs=0.05)


def bumped(order):
    """A loop with three 0 dB crossings, whose margins are given in either order."""
    gain_db, phase_deg = poles(FREQUENCY, 1e4, 1e3, 1e8, 2e8, 3e8)
    bump = 14 * np.exp(-((np.log10(FREQUENCY) - 7.3) / 0.08) ** 2)
    dip = -60 * np.exp(-((np.log10(FREQUENCY) - 7.3) / 0.15) ** 2)
    if order == "worst late":
        return gain_db + bump, phase_deg + dip
    return gain_db, phase_deg


@pytest.mark.parametrize("order", ["worst late", "plain"])
def test_smallest_margin_over_every_crossing(order):
    gain_db, phase_deg = bumped(order)
    found = margins.phase_margins(FREQUENCY, gain_db, phase_deg)
    smallest = min(margin for _, margin in found)
    first = found[0][1]
    if order == "worst late":
        assert len(found) == 3
        assert smallest < first - 20
    else:
        assert len(found) == 1
        assert smallest == first


def test_worst_is_picked_in_both_orders(tmp_path, capsys):
    gain_db, phase_deg = poles(FREQUENCY, 1e4, 1e3, 40e6, 300e6)
    worse_db, worse_deg = poles(FREQUENCY, 1e4, 1e3, 5e6, 300e6)
    good = margins.phase_margins(FREQUENCY, gain_db, phase_deg)[0][1]
    bad = margins.phase_margins(FREQUENCY, worse_db, worse_deg)[0][1]
    assert bad < good - 20
    for first, second, names in (((gain_db, phase_deg), (worse_db, worse_deg), ("one", "two")),
                                 ((worse_db, worse_deg), (gain_db, phase_deg), ("two", "one"))):
        path = write(tmp_path / "two.txt", FREQUENCY, first, second)
        assert margins.main([str(path), *names]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
        assert float(printed["pm_min_two_deg"]) == pytest.approx(bad, abs=0.01)
        assert float(printed["pm_min_one_deg"]) == pytest.approx(good, abs=0.01)


def test_printed_figures(tmp_path, capsys):
    gain_db, phase_deg = poles(FREQUENCY, 1e4, 1e3, 8e6, 900e6)
    path = write(tmp_path / "loop.txt", FREQUENCY, (gain_db, phase_deg), poles(FREQUENCY, 4.0, 1e6, 1e6, 1e6))
    assert margins.main([str(path), "channel", "common"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    # the third pole, at 900 MHz, takes about 0.5 deg at the 8 MHz crossing
    assert float(printed["pm_min_channel_deg"]) == pytest.approx(exact_two_pole_margin(1e4, 1e3, 8e6)[1] - 0.5, abs=0.3)
    assert float(printed["gm_common_db"]) == pytest.approx(6.02, abs=0.05)
    assert printed["crossings_channel"] == "1"


def test_no_minus_180_fails(tmp_path, capsys):
    # A single pole never reaches -180 deg: no gain margin can be read, so the run fails.
    path = write(tmp_path / "loop.txt", FREQUENCY, poles(FREQUENCY, 1e4, 1e3))
    assert margins.main([str(path), "a"]) == 1
    assert "never reaches -180" in capsys.readouterr().err


def test_no_crossing_fails():
    gain_db, phase_deg = poles(FREQUENCY, 0.5, 1e3, 1e6, 1e6)
    with pytest.raises(margins.LoopError, match="never crosses 0 dB"):
        margins.phase_margins(FREQUENCY, gain_db, phase_deg)


@pytest.mark.parametrize("name", ["loop_garbled.txt", "loop_truncated.txt", "loop_columns.txt"])
def test_bad_files_fail(name, capsys):
    assert margins.main([str(CASES / name), "channel", "common"]) == 1
    assert "error: margins:" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert margins.main([str(tmp_path / "absent.txt"), "inner"]) == 1
    assert "error: margins:" in capsys.readouterr().err
