"""The filter's attenuation at 384 kHz, and THD+N from a supply-swing 384 kHz PWM input.

The PWM swings between vss and vdd, that is +/- vdd/2 about com. It is uniformly sampled
(each period's width is set by the tone's value at the period's start, as a digital
modulator does), double-edged (the pulse is centred in its period) and not quantised. The
tone is 1 kHz, an exact 384th of the carrier, so the PWM wave repeats every tone period
and its spectrum lies on the tone's harmonics. Each pulse's Fourier integral gives those
lines exactly; the channel's measured response H(f) from the input to out - com carries
them to the output. THD+N sums the harmonics from 2 kHz to 20 kHz and the channel's own
output noise over 20 Hz to 20 kHz, relative to the fundamental. The channel is linear here:
its own distortion is the thd figure's business.
"""
import numpy as np

from model.channel import CHANNEL_TONE, PARENTS
from model.sim import fill, run, table

CARRIER = 384e3
TONE = 1e3
DEPTH = 0.6           # 0.99 V peak, 0.70 Vrms, at 3.3 V
BAND = (20.0, 20e3)


def channel_gain(c):
    """The channel's gain from the input to out - com at 20 Hz and at 1 kHz to 384 kHz in 1 kHz steps."""
    low, lines = c["dir"] / "gain_low.txt", c["dir"] / "gain_lines.txt"
    body = fill(CHANNEL_TONE, LOW=low, LINES=lines, COUNT=int(CARRIER / TONE), FIRST=f"{TONE:g}",
                LAST=f"{CARRIER:g}")
    run("gain", body, ["written"], PARENTS)
    f_low, (low_re, low_im) = table(low, 2, least=1)
    f_lines, (re, im) = table(lines, 2)
    if abs(f_low[0] - 20) > 1e-6 or not np.allclose(f_lines, TONE * np.arange(1, len(f_lines) + 1), rtol=1e-6):
        raise ValueError("the gain run's frequencies are not the ones asked")
    return low_re[0] + 1j * low_im[0], re + 1j * im


def pwm_lines(vdd, depth, periods, orders):
    """Phasors of the PWM wave's harmonics of its repeat frequency, relative to com.

    periods carrier periods make one tone period; orders are the harmonic numbers of the
    tone. Pulse n is high (vdd/2 above com) for a width (1 + depth sin(2 pi n / periods)) / 2
    of its period, centred in it, and low (vdd/2 below com) for the rest.
    """
    n = np.arange(periods)
    width = (1 + depth * np.sin(2 * np.pi * n / periods)) / 2
    rise = (n + 0.5 - width / 2) / periods          # in tone periods
    fall = (n + 0.5 + width / 2) / periods
    k = np.asarray(orders, dtype=float)[:, None]
    # The wave is -vdd/2 plus vdd inside each pulse; the constant has no harmonics.
    integral = (np.exp(-2j * np.pi * k * rise) - np.exp(-2j * np.pi * k * fall)) / (2j * np.pi * k)
    return 2 * vdd * integral.sum(axis=1)


def attenuation_db(gain_at, gain_dc):
    """Gain at a frequency relative to the gain at DC, in dB."""
    return float(20 * np.log10(abs(gain_at) / abs(gain_dc)))


def thdn_db(lines, noise_vrms):
    """THD+N: harmonics 2 and up and an rms noise, relative to the fundamental (lines are peak phasors)."""
    lines = np.abs(np.asarray(lines))
    if not lines[0] > 0:
        raise ValueError("no fundamental")
    if not noise_vrms >= 0:
        raise ValueError("noise must be zero or positive")
    rest = np.sum(lines[1:] ** 2) / 2 + noise_vrms ** 2
    return float(10 * np.log10(max(rest, 1e-30) / (lines[0] ** 2 / 2)))


def figures(c, noise_uvrms):
    gain_dc, gain = channel_gain(c)
    periods = int(round(CARRIER / TONE))
    orders = np.arange(1, int(BAND[1] / TONE) + 1)
    source = pwm_lines(c["vdd"], DEPTH, periods, orders)
    out = gain[orders - 1] * source
    carrier = abs(gain[periods - 1] * pwm_lines(c["vdd"], DEPTH, periods, [periods])[0])
    return {
        "atten_384k_db": attenuation_db(gain[periods - 1], gain_dc),
        "thdn_pwm_db": thdn_db(out, noise_uvrms * 1e-6),
        "thd_pwm_db": thdn_db(out, 0.0),
        "pwm_out_vrms": abs(out[0]) / np.sqrt(2),
        "pwm_carrier_out_mv": carrier * 1e3,
    }
