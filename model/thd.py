"""THD at 10 kHz into 32 ohm and 200 pF: the output stage's curve inside the channel's loops.

The output stage (the driver xmd, its diode and sink, and ab_core) is the channel's one
large nonlinearity. A quasi-static sweep gives its drive, the voltage at o1, against the
output voltage s across 32 ohm: the curve v1 = D(s). Its incremental gain rises many times
from quiescence to the peak current, so the loop gain moves with the output current.

The rest of the channel is linear, and an AC run of the closed channel gives its responses
at each harmonic of the tone: to the input (gain G to out - com, Gd to o1) and to a current
i injected at out (closed-loop output impedance Zcl to out - com, Hd to o1). Writing the
stage's current as its quiescent transconductance gm times v1 plus a remainder
r = s / RL - gm (v1 - V0), the loop is exactly

    v1 - V0 = Gd vin + Hd r,        out - com = G vin + Zcl r,

solved over one period in harmonics 1 to K (harmonic balance), with s at zero mean because
the loop holds out at com at DC. To first order r is the stage's own harmonic current, and
Zcl = Zol / (1 + T), with T = A / noise gain the filter's loop gain and Zol the output
impedance with that loop open; that first-order figure is printed too.
"""
import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import root

from model.channel import (PARENTS, SUPPLY_AND_TRIM, noise_gain, open_loop_gain, output_impedance_open,
                           response)
from model.sim import fill, run, table

TONE = 10e3
RLOAD = 32.0
ORDERS = 10           # harmonics in THD, 2 to 10
BALANCE = 32          # harmonics solved, up to 320 kHz
OVERSAMPLE = 8        # time points per solved harmonic
HOLD = 20e-3          # V, out within this of the input: the follower still sets o1

# The op-amp as a follower into 32 ohm: the loop sets out to the swept input, and o1
# settles where the stage needs it, so the sweep reads the stage's curve.
STAGE = SUPPLY_AND_TRIM + """
* The common output's bias sink sees the same drop as in the channel.
rbias_com vdd ibias_com 50k

* FOLLOWER INTO 32 OHM
* A slow ramp from quiescence to the top of the swing, then down to the bottom: 1 V/ms,
* so that the currents in Cc and the Zobel are nanoamps.
vin inp 0 pwl(0 {vdd/2} @TOP_AT@ @TOP@ @BOTTOM_AT@ @BOTTOM@)
vcom com 0 dc {vdd/2}
xamp vdd vss vddo vsso inp out out ibias_ch trima trimb opamp_ab
rload out com 32

.control
save inp out com v(xamp.xstage1.o1)
tran 1u @BOTTOM_AT@ @TOP_AT@ 1u
let drive = v(xamp.xstage1.o1)
let swing = v(out) - v(com)
let follow = v(out) - v(inp)
wrdata @TABLE@ drive swing follow
echo "written = 1"
.endc
"""


def stage_curve(c, reach):
    """Quasi-static sweep of the output stage; returns the swing s and the drive D(s) where the loop holds.

    The input ramps from quiescence up by reach, then down through the whole range; the
    downward ramp, from its top, is the curve.
    """
    path = c["dir"] / "stage.txt"
    middle = c["vdd"] / 2
    rate = 1e3
    top_at = reach / rate
    body = fill(STAGE, TOP_AT=f"{top_at:.6g}", TOP=f"{middle + reach:.5f}",
                BOTTOM_AT=f"{top_at + 2 * reach / rate:.6g}", BOTTOM=f"{middle - reach:.5f}", TABLE=path)
    run("stage", body, ["written"], PARENTS)
    _, (drive, swing, follow) = table(path, 3)
    return held(swing, drive, follow)


def held(swing, drive, follow, tolerance=HOLD):
    """The stretch of the sweep around quiescence that is the stage's own curve.

    The points come in sweep order, either way. From the point nearest com the stretch
    extends while out keeps moving the same way and stays within tolerance of the input;
    past it the stage has clipped and the loop no longer sets o1. Returns swing
    (increasing) and drive.
    """
    swing, drive, follow = (np.asarray(x, dtype=float) for x in (swing, drive, follow))
    middle = int(np.argmin(np.abs(swing)))
    if abs(follow[middle]) >= tolerance:
        raise ValueError("the follower does not hold out at quiescence")
    if not swing.min() < 0 < swing.max():
        raise ValueError("the sweep does not cross com")
    step = np.sign(np.diff(swing))
    if middle == len(swing) - 1 or step[middle] == 0:
        raise ValueError("the sweep does not move out at quiescence")
    way = step[middle]
    low, high = middle, middle
    while low > 0 and step[low - 1] == way and abs(follow[low - 1]) < tolerance:
        low -= 1
    while high < len(swing) - 1 and step[high] == way and abs(follow[high + 1]) < tolerance:
        high += 1
    if high - low < 16:
        raise ValueError("the follower held its output at fewer than 16 points")
    swing, drive = swing[low:high + 1], drive[low:high + 1]
    if way < 0:
        swing, drive = swing[::-1], drive[::-1]
    if not swing[0] < 0 < swing[-1]:
        raise ValueError("the held stretch does not cross com")
    return swing, drive


def quiescence(swing, drive, width=5e-3):
    """Drive at quiescence V0 and the stage's transconductance there, gm = ds/dv1 / RL, from a line over |s| < width."""
    near = np.abs(swing) < width
    if near.sum() < 3:
        raise ValueError("too few points of the curve near quiescence")
    slope, v0 = np.polyfit(swing[near], drive[near], 1)
    return v0, 1 / (RLOAD * slope)


def stage_gain(swing, drive, level, width=20e-3):
    """The stage's incremental gain |ds/dv1| at out - com = level, from a line over |s - level| < width."""
    near = np.abs(swing - level) < width
    if near.sum() < 3:
        raise ValueError(f"too few points of the curve near {level:.3f} V")
    return float(abs(1 / np.polyfit(swing[near], drive[near], 1)[0]))


def spectrum(wave, count):
    """Phasors of harmonics 1 to count of one period sampled evenly: A cos(wt + p) gives A e^(jp)."""
    return (np.fft.rfft(wave) * 2 / len(wave))[1:count + 1]


def waveform(phasors, points):
    """One period from the phasors of harmonics 1 to n, the inverse of spectrum."""
    full = np.zeros(points // 2 + 1, dtype=complex)
    full[1:len(phasors) + 1] = phasors
    return np.fft.irfft(full * points / 2, points)


def balance(swing, drive, vin, responses, harmonics=BALANCE):
    """Harmonic balance of the loop around the stage's curve; returns the phasors of out - com.

    vin: input amplitude at the tone. responses: complex arrays at harmonics 1 to n of the
    tone, keys gain, drive_gain, zcl, drive_per_current (see model.channel.response).
    """
    points = OVERSAMPLE * harmonics
    v0, gm = quiescence(swing, drive)
    curve = PchipInterpolator(swing, drive, extrapolate=False)
    gain, drive_gain = responses["gain"][0], responses["drive_gain"][0]
    zcl = responses["zcl"][:harmonics]
    per_current = responses["drive_per_current"][:harmonics]
    if len(zcl) < harmonics:
        raise ValueError(f"the AC run gives {len(zcl)} harmonics, {harmonics} needed")

    def remainder(s):
        v1 = curve(np.clip(s, swing[0], swing[-1])) - v0
        return v1, s / RLOAD - gm * v1

    def error(x):
        s = waveform(x[:harmonics] + 1j * x[harmonics:], points)
        v1, r = remainder(s)
        miss = spectrum(v1, harmonics) - per_current * spectrum(r, harmonics)
        miss[0] -= drive_gain * vin
        return np.concatenate([miss.real, miss.imag]) * 1e3

    start = np.zeros(harmonics, dtype=complex)
    start[0] = gain * vin
    solved = root(error, np.concatenate([start.real, start.imag]), method="hybr",
                  options={"xtol": 1e-12, "maxfev": 200 * harmonics})
    if not solved.success or np.max(np.abs(solved.fun)) > 1e-6:
        raise ValueError(f"the loop's harmonic balance did not converge: {solved.message}")
    s = waveform(solved.x[:harmonics] + 1j * solved.x[harmonics:], points)
    if np.max(s) > swing[-1] or np.min(s) < swing[0]:
        raise ValueError("the loop needs more swing than the stage held in its sweep")
    out = zcl * spectrum(remainder(s)[1], harmonics)
    out[0] += gain * vin
    return out


def first_order(swing, drive, amplitude, zol, loop, harmonics=ORDERS):
    """The small-signal estimate: the remainder current when out is a clean sine, times Zol / (1 + T).

    With s = amplitude sin(wt) the stage needs the drive D(s); the remainder r = s / RL -
    gm (D(s) - V0) is its nonlinear current, and out - com gets r Zol / (1 + T) at each
    harmonic. This is the first step of the harmonic balance.
    """
    v0, gm = quiescence(swing, drive)
    s = amplitude * np.sin(2 * np.pi * np.arange(OVERSAMPLE * harmonics) / (OVERSAMPLE * harmonics))
    if np.max(s) > swing[-1] or np.min(s) < swing[0]:
        raise ValueError("the swing needed is outside the stage's sweep")
    r = s / RLOAD - gm * (np.interp(s, swing, drive) - v0)
    out = np.asarray(zol[:harmonics] / (1 + loop[:harmonics])) * spectrum(r, harmonics)
    out[0] = amplitude
    return out


def thd_db(amplitudes, last=ORDERS):
    """THD of harmonics 2 to last relative to the fundamental, in dB."""
    amplitudes = np.abs(np.asarray(amplitudes))
    if len(amplitudes) < last:
        raise ValueError(f"{len(amplitudes)} harmonics given, {last} needed")
    if not amplitudes[0] > 0:
        raise ValueError("no fundamental")
    return float(10 * np.log10(max(np.sum(amplitudes[1:last] ** 2), 1e-30) / amplitudes[0] ** 2))


def db(x):
    return float(20 * np.log10(np.abs(x)))


def figures(c):
    loop = response(c, "loop", f"lin {BALANCE} {TONE:g} {TONE * BALANCE:g}")
    if not np.allclose(loop["f"], TONE * np.arange(1, BALANCE + 1), rtol=1e-6):
        raise ValueError("the AC run's frequencies are not the tone's harmonics")
    vin = c["arms"] * np.sqrt(2)
    amplitude = vin * abs(loop["gain"][0])
    swing, drive = stage_curve(c, min(1.3 * amplitude, c["vdd"] / 2 - 0.05))
    out = balance(swing, drive, vin, loop)
    _, gm = quiescence(swing, drive)
    zol = output_impedance_open(loop["tv"], loop["ti"], loop["zload"])
    blackman = np.abs(zol / (1 + loop["loop"]) / loop["zcl"])[:ORDERS]
    third = 2
    return {
        "thd_db": thd_db(out),
        "h2_db": db(out[1] / out[0]),
        "h3_db": db(out[2] / out[0]),
        "h5_db": db(out[4] / out[0]),
        "out_peak_v": abs(out[0]),
        "thd_first_order_db": thd_db(first_order(swing, drive, amplitude, zol, loop["loop"])),
        "stage_gm_ms": -gm * 1e3,
        "stage_gm_ac_ms": 1e3 / loop["drive_per_current"][0].real,
        "stage_gain_rise_top": stage_gain(swing, drive, amplitude) / stage_gain(swing, drive, 0.0, 5e-3),
        "stage_gain_rise_bottom": stage_gain(swing, drive, -amplitude) / stage_gain(swing, drive, 0.0, 5e-3),
        "loop_30k_db": db(loop["loop"][third]),
        "open_loop_30k_db": db(open_loop_gain(loop["loop"], loop["feedback"])[third]),
        "noise_gain_30k": abs(noise_gain(loop["feedback"][third])),
        "zol_30k_ohm": abs(zol[third]),
        "zcl_30k_ohm": abs(loop["zcl"][third]),
        "blackman_error_db": db(np.max(np.maximum(blackman, 1 / blackman))),
    }
