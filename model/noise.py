"""Output noise from 20 Hz to 20 kHz between out and com, from the blocks' noise densities.

Every source is referred to the op-amp's input, between vg and com, and reaches out through
the filter's noise gain: out = e NG T / (1 + T), with NG = 1 / b the noise gain and T the
loop gain. The op-amp, the trim DAC and the bias block come from one .noise run of the
op-amp as a follower with its bias and DAC, split by device and divided by the follower's
gain. The filter resistors come from a .noise run of lpf_rc alone with out held at com,
which gives their noise at vg. The common output and vmid are left out: they move out
and com together.
"""
import numpy as np

from model.channel import PARENTS, SUPPLY_AND_TRIM, response
from model.sim import fill, raw, run, table

SWEEP = "dec 20 20 20k"
GROUPS = {"opamp": "xamp.", "dac": "xdac.", "bias": "xbias."}

FOLLOWER = SUPPLY_AND_TRIM + """
* The common output's bias sink sees the same drop as in the channel.
rbias_com vdd ibias_com 50k

* FOLLOWER INTO THE HEADPHONE LOAD
vin inp 0 dc {vdd/2} ac 1
vcom com 0 dc {vdd/2}
xamp vdd vss vddo vsso inp out out ibias_ch trima trimb opamp_ab
rload out com 32
cload out com 200p

* KLU breaks .noise, so this deck uses the sparse solver.
.options sparse
.control
noise v(out, com) vin @SWEEP@ 1
setplot noise1
set filetype=ascii
write @RAW@
echo "written = 1"
.endc
"""

FILTER = """
* FILTER ALONE, INPUT MUTED TO COM THROUGH 100 OHM, OUT HELD AT COM
.param drive=0
vcom com 0 dc {vdd/2}
vtone src com dc 0 ac {1 - drive}
rsource src inp 100
xfilter inp vg out com lpf_rc
vout out com dc 0 ac {drive}

.options sparse
.control
noise v(vg, com) vtone @SWEEP@
setplot noise1
let density = onoise_spectrum
wrdata @NOISE@ density
alterparam drive=1
reset
ac @SWEEP@
let fb_re = real(v(vg) - v(com))
let fb_im = imag(v(vg) - v(com))
wrdata @FEEDBACK@ fb_re fb_im
echo "written = 1"
.endc
"""


def generators(vectors):
    """The leaf noise generators of a per-device .noise run: name to density (V/rtHz).

    ngspice writes each device's total and each of its generators (onoise.m.X and
    onoise.m.X.id, onoise_r.X and onoise_r.X_thermal); the leaves are the names that no
    other name extends by one segment.
    """
    names = [k for k in vectors if k.startswith("onoise") and k != "onoise_spectrum"]
    parents = set()
    for name in names:
        for mark in ".", "_":
            cut = name.rfind(mark)
            if cut > 0 and name[:cut] in vectors:
                parents.add(name[:cut])
    return {name: vectors[name] for name in names if name not in parents}


def group_powers(vectors, groups=GROUPS, tolerance=0.01):
    """Output noise power densities (V^2/Hz) of each group of instances, from the leaf generators.

    A generator belongs to the group whose instance path it contains. A generator that is
    not finite is the kit's fully-on g5v0d10v5 NMOS, whose thermal noise comes out negative;
    it counts as zero, and the sum of the rest must then match ngspice's total within
    tolerance. Returns the frequency, the total output power density, the follower's power
    gain, the group powers and the count of generators taken as zero.
    """
    for need in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if need not in vectors:
            raise ValueError(f"the noise run gave no {need}")
    leaves = generators(vectors)
    if not leaves:
        raise ValueError("the noise run gave no device's noise")
    dropped = [name for name, v in leaves.items() if not np.all(np.isfinite(v))]
    power = {name: np.nan_to_num(v) ** 2 for name, v in leaves.items()}
    total = vectors["onoise_spectrum"] ** 2
    summed = np.sum(list(power.values()), axis=0)
    if np.max(np.abs(summed / total - 1)) > tolerance:
        raise ValueError("the devices' noise does not add up to the total")
    sums = {}
    for group, pattern in groups.items():
        parts = [v for name, v in power.items() if pattern in name]
        if not parts:
            raise ValueError(f"no device of {pattern} in the noise run")
        sums[group] = np.sum(parts, axis=0)
    gain = total / vectors["inoise_spectrum"] ** 2
    return vectors["frequency"], total, gain, sums, len(dropped)


def band_rms(frequency, density, band=(20.0, 20e3)):
    """rms of a density (V^2/Hz) over the band, by the trapezoid rule in log frequency."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency does not increase")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("a noise density is negative or not finite")
    if frequency[0] > band[0] * (1 + 1e-6) or frequency[-1] < band[1] * (1 - 1e-6):
        raise ValueError("the densities do not cover the band")
    inside = (frequency >= band[0] * (1 - 1e-6)) & (frequency <= band[1] * (1 + 1e-6))
    f, s = frequency[inside], density[inside]
    x = np.log(f)
    return float(np.sqrt(np.sum(np.diff(x) * (f[1:] * s[1:] + f[:-1] * s[:-1]) / 2)))


def to_output(feedback, loop):
    """|NG T / (1 + T)|^2, the power gain from the op-amp's input to out."""
    return np.abs(loop / (1 + loop) / feedback) ** 2


def figures(c):
    raw_path = c["dir"] / "follower_noise.raw"
    run("follower_noise", fill(FOLLOWER, SWEEP=SWEEP, RAW=raw_path), ["written"], PARENTS)
    frequency, _, gain, parts, dropped = group_powers(raw(raw_path))

    density_path, feedback_path = c["dir"] / "filter_noise.txt", c["dir"] / "filter_feedback.txt"
    run("filter_noise", fill(FILTER, SWEEP=SWEEP, NOISE=density_path, FEEDBACK=feedback_path), ["written"])
    f_filter, (resistors,) = table(density_path, 1)    # V/rtHz at vg
    f_feedback, (fb_re, fb_im) = table(feedback_path, 2)

    loop = response(c, "noise_loop", SWEEP)
    for grid in (f_filter, f_feedback, loop["f"]):
        if len(grid) != len(frequency) or not np.allclose(grid, frequency, rtol=1e-6):
            raise ValueError("the noise runs' frequencies differ")

    power = to_output(fb_re + 1j * fb_im, loop["loop"])
    sources = {name: density / gain for name, density in parts.items()}
    sources["resistors"] = resistors ** 2
    at_out = {name: band_rms(frequency, s * power) for name, s in sources.items()}
    total_out = band_rms(frequency, sum(sources.values()) * power)
    return {
        "noise_uvrms": total_out * 1e6,
        "noise_opamp_uv": at_out["opamp"] * 1e6,
        "noise_resistors_uv": at_out["resistors"] * 1e6,
        "noise_dac_uv": at_out["dac"] * 1e6,
        "noise_bias_uv": at_out["bias"] * 1e6,
        "noise_gain_20k": float(np.sqrt(power[-1])),
        "noise_generators_dropped": dropped,
        "opamp_input_1k_nv": float(np.sqrt(np.interp(1e3, frequency, sources["opamp"]))) * 1e9,
    }
